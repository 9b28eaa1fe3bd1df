* VINTAR bias reference
.subckt vintar_ref VDDA VSSA PDH PDHB IB1 IB2 IB3 IB4 IB5

* core pMOS mirror with low-voltage cascode, 1 uA a branch
* l=4u for output resistance and matching, VSG about 1.0 V at 1 uA
XPA ma PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode near weak inversion, w=4u l=1u keeps its VSG 0.3 V below the mirror
XCA PG PC ma VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB mb PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCB NG PC mb VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* core nMOS pair, 4:1 area ratio sets gm against the resistor
XNB NG NG VSSA VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA1 PG NG RS VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA2 PG NG RS VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA3 PG NG RS VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNA4 PG NG RS VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* degeneration, 16 rppd units (100 kohm) set 1.05 uA a branch at tt
XR1 RS r1 VSSA rppd w=1u l=23.8u b=0
XR2 r1 r2 VSSA rppd w=1u l=23.8u b=0
XR3 r2 r3 VSSA rppd w=1u l=23.8u b=0
XR4 r3 r4 VSSA rppd w=1u l=23.8u b=0
XR5 r4 r5 VSSA rppd w=1u l=23.8u b=0
XR6 r5 r6 VSSA rppd w=1u l=23.8u b=0
XR7 r6 r7 VSSA rppd w=1u l=23.8u b=0
XR8 r7 r8 VSSA rppd w=1u l=23.8u b=0
XR9 r8 r9 VSSA rppd w=1u l=23.8u b=0
XR10 r9 r10 VSSA rppd w=1u l=23.8u b=0
XR11 r10 r11 VSSA rppd w=1u l=23.8u b=0
XR12 r11 r12 VSSA rppd w=1u l=23.8u b=0
XR13 r12 r13 VSSA rppd w=1u l=23.8u b=0
XR14 r13 r14 VSSA rppd w=1u l=23.8u b=0
XR15 r14 r15 VSSA rppd w=1u l=23.8u b=0
XR16 r15 VSSA VSSA rppd w=1u l=23.8u b=0

* cascode bias, a 1 uA copy into a long pMOS diode
* w=1u l=6u leaves the mirror devices 0.34 to 0.62 V of VSD, enough to saturate them
XNC PC NG VSSA VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPD PC PC VDDA VDDA sg13_hv_pmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, two 1 uA fingers each for 2 uA
XP1a o1a PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1a IB1 PC o1a VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1b o1b PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC1b IB1 PC o1b VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2a o2a PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2a IB2 PC o2a VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2b o2b PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC2b IB2 PC o2b VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP3a o3a PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3a IB3 PC o3a VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP3b o3b PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC3b IB3 PC o3b VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP4a o4a PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC4a IB4 PC o4a VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP4b o4b PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC4b IB4 PC o4b VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP5a o5a PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC5a IB5 PC o5a VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP5b o5b PG VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XC5b IB5 PC o5b VDDA sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* start-up
* KICK is precharged to VDDA in power-down and follows VDDA through the cap on a
* supply ramp. XSK then drives NG from VDDA until the core's own copy XSD pulls
* KICK to VSSA, after which XSK is off and the start-up draws no current.
XCK VDDA KICK cap_cmim w=10u l=10u
* precharge in power-down
XSC KICK PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cuts the injector path in power-down, where NG is clamped
XSE SK PDH VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* injector, l=2u limits the kick to some tens of uA
XSK SK KICK NG VSSA sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* discharge, a 1 uA copy empties the 150 fF in well under 1 us
XSD KICK NG VSSA VSSA sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps, mirror and cascode gates to VDDA, NG to VSSA
XDP1 PG PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP2 PC PDHB VDDA VDDA sg13_hv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1 NG PDH VSSA VSSA sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XW1 PG VSSA cparasitic c=30f
XW2 NG VSSA cparasitic c=20f
XW3 PC VSSA cparasitic c=30f
XW4 RS VSSA cparasitic c=5f
XW5 KICK VSSA cparasitic c=5f

.ends vintar_ref

* VINTAR V-to-I conveyor
.subckt vintar_vi VDDA VSSA VIN VCM IB PDH IP IN

* input resistor, 4 x 6.25k
XR0 VIN RS1 VSSA rppd w=1u l=23.8u b=0
XR1 RS1 RS2 VSSA rppd w=1u l=23.8u b=0
XR2 RS2 RS3 VSSA rppd w=1u l=23.8u b=0
XR3 RS3 X VSSA rppd w=1u l=23.8u b=0

* power-down inverter
XMinp PDB PDH VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only
XMinn PDB PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ logic only

* bias from IB
XMb0 IB IB VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA diode, unit of the nMOS mirrors
XMb1 PB IB VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA into the pMOS diode
XMb2 PB PB VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA diode, wide for low overdrive at the shifter source
* pMOS cascode gate, VDDA minus a long diode
XMb3 CP IB VSSA VSSA sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
XMb4 CP CP VDDA VDDA sg13_hv_pmos w=2u l=6u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long diode sets the wide-swing level
* nMOS cascode gate of the output mirrors
XMb5 CN PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMb6 CN CN VSSA VSSA sg13_hv_nmos w=1u l=24u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode sets the wide-swing level
* nMOS cascode gate of the OTA mirror
XMb7 CO PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMb8 CO CO VSSA VSSA sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode sets the wide-swing level

* OTA, pMOS pair with cascodes, X on the inverting side
XMt T PB VDDA VDDA sg13_hv_pmos w=32u l=2u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 uA tail, gm for 150 MHz on the drive node
XM1 O1 VCM T T sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, low offset
XM2 O2 X T T sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ weak inversion, low offset
* cascode gate follows the tail node, so VCM can move
XMx CT CT T T sg13_hv_pmos w=3u l=4u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ long diode, about 0.3 V above the cascode Vsg
XMxs CT IB VSSA VSSA sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.5 uA
XMc1 Q2 CT O1 O1 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode
XMc2 A CT O2 O2 sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode
XMm1 R1 Q1 VSSA VSSA sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA mirror
XMm2 R2 Q1 VSSA VSSA sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4 uA mirror
XMmc1 Q2 CO R1 VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XMf VDDA Q2 Q1 VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ follower, keeps the diode side at the level of A
XMfs Q1 IB VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA
XMmc2 A CO R2 VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode

* dominant pole
XCc A VSSA cap_cmim w=11u l=11u $ about 190 fF, sets the loop crossover below the follower poles

* level shifters, gates on A
XMts GN PB VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA
XMpsf VSSA A GN GN sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ matches the pull follower
XMnsf VDDA A GP VSSA sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ matches the push follower
XMbs GP IB VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA

* class-AB followers at X
XMn1 DN GN X VSSA sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ pushes 40 uA at 0.3 V headroom
XMp1 DP GP X GN sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ pulls 40 uA

* push copy to IN
XMpd E1 DN VDDA VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ mirror
XMpdc DN CP E1 VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode
XMpc E2 DN VDDA VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ mirror
XMpcc IN CP E2 VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode

* pull copy, flipped to IP
XMnd F1 DP VSSA VSSA sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ mirror
XMndc DP CN F1 VSSA sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode
XMnc F2 DP VSSA VSSA sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ mirror
XMncc FP CN F2 VSSA sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ cascode
XMpf E3 FP VDDA VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ mirror
XMpfc FP CP E3 VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode
XMpg E4 FP VDDA VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ mirror
XMpgc IP CP E4 VDDA sg13_hv_pmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode

* power-down clamps
XMs1 IB PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2 PB PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3 CP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4 CN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5 CO PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs6 A PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7 GN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs8 GP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs9 DN PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs10 DP PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs11 FP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCx X VSSA cparasitic c=20f
XCa A VSSA cparasitic c=10f
XCgn GN VSSA cparasitic c=10f
XCgp GP VSSA cparasitic c=10f
XCdn DN VSSA cparasitic c=15f
XCdp DP VSSA cparasitic c=15f
XCfp FP VSSA cparasitic c=15f
XCt T VSSA cparasitic c=5f
XCq1 Q1 VSSA cparasitic c=5f
.ends

* VINTAR V-to-I conveyor
.subckt vintar_vi_core VDDA VSSA VIN VCM IB PDH IP IN IPR INR X XS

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
XMb2 PB PB VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA diode, unit of the pMOS mirrors
* pMOS cascode gate of the output mirrors
XMb3 CP IB VSSA VSSA sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
XMb4 CP CP VDDA VDDA sg13_hv_pmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long diode, about 0.3 V of mirror Vsd at 40 uA
* pMOS cascode gate of the OTA load
XMb9 CQ IB VSSA VSSA sg13_hv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA
XMb10 CQ CQ VDDA VDDA sg13_hv_pmos w=1u l=12u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, about 0.4 V across the load sources
* nMOS cascode gate of the output mirrors
XMb5 CN PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMb6 CN CN VSSA VSSA sg13_hv_nmos w=1u l=18u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, mirror Vds between 1 and 40 uA
* nMOS cascode gate of the OTA
XMb7 CO PB VDDA VDDA sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1 uA
XMb8 CO CO VSSA VSSA sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ long diode, about 0.4 V across the OTA mirror

* folded-cascode OTA, XS on the inverting input
* The bottom sinks are fixed and the top is a mirror, so that the output branch carries
* Mk1 - I(M1) into GN and Mk2 - I(M2) out of GP, and both gates move on signal current
* in both directions.
XMt T PB VDDA VDDA sg13_hv_pmos w=128u l=2u as=43.52p ad=43.52p ps=256.7u pd=256.7u $ 32 uA tail, swings the follower gates across the crossover in tens of ns
XM1 F1 VCM T T sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.7u pd=160.7u $ weak inversion, low offset
XM2 F2 XS T T sg13_hv_pmos w=80u l=1u as=27.2p ad=27.2p ps=160.7u pd=160.7u $ as M1
XMk1 F1 KC VSSA VSSA sg13_hv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8 fingers of the sink diode, half the tail plus the stack current
XMk2 F2 KC VSSA VSSA sg13_hv_nmos w=16u l=2u ng=8 as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8 fingers of the sink diode
XMnc1 D1 CO F1 VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode, into the top mirror
XMnc2 GP CO F2 VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode, sinks up to 20 uA from GP
XMq1 G1 D1 VDDA VDDA sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ top mirror diode, short for a fast mirror pole
XMq2 G2 D1 VDDA VDDA sg13_hv_pmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ sources up to 20 uA into GN
XMqc1 D1 CQ G1 VDDA sg13_hv_pmos w=14u l=2u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ cascode
XMqc2 GN CQ G2 VDDA sg13_hv_pmos w=14u l=2u as=4.76p ad=4.76p ps=28.68u pd=28.68u $ cascode, feeds the stack

* sink bias
* The stack current is what the sinks leave of half the tail, so the sinks copy a slice of
* Mt plus an eighth of the stack current. A diode of its own at 2 uA would have moved the
* stack current by 2.5 % of the sinks' current between corners, and Iq with it.
XMkt KS PB VDDA VDDA sg13_hv_pmos w=9.7u l=2u as=3.298p ad=3.298p ps=20.08u pd=20.08u $ 2 uA + 0.49 uA, a slice of Mt
XMktc KC VCM KS VDDA sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ gate on VCM holds KS near T, as Mt's drain
XMkdc KC CO KD VSSA sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the diode's drain at the level of F1 and F2
XMkd KD KC VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink diode, one finger of Mk

* diode stack between the gates
* The stack carries the output branch's 3.9 uA at rest. The OTA pulls GP down or pushes GN
* up with up to 20 uA and the stack draws the other gate after it, so neither follower
* waits on a bias of the order of Iq.
* The units repeat Mn1 and Mp1 exactly, since a single 1344 um device runs 11 mV weaker.
XMsn0 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u $ unit of Mn1, 24 units carry the stack at Mn1's density
XMsn1 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn2 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn3 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn4 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn5 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn6 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn7 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn8 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn9 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn10 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn11 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn12 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn13 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn14 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn15 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn16 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn17 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn18 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn19 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn20 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn21 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn22 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsn23 GN GN M VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsp0 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u $ unit of Mp1, n-well on M as Mp1's
XMsp1 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp2 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp3 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp4 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp5 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp6 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp7 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp8 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp9 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp10 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp11 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp12 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp13 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp14 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp15 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp16 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp17 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp18 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp19 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp20 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp21 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp22 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMsp23 GP GP M M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u

* class-AB followers at X, GN - GP held by the stack, so that Ip In = Iq^2
* Each pair shares its body, the nMOS the substrate and the pMOS M, so that M moving
* against X cancels between the pairs. M follows the gates, so the pMOS gate-to-well
* charge stays inside the stack instead of loading X.
XMn1 DN GN X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u $ inversion coefficient about 0.005 at Iq, pushes 40 uA
XMp1 DP GP X M sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u $ inversion coefficient about 0.005 at Iq, pulls 40 uA

* push copy to IN
XMpd E1 DN VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ short and narrow, so the copy restarts fast from a few nA
XMpdc DN CP E1 VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ wide, low Vsg leaves the mirror room
XMpc E2 DN VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror
XMpcc IN CP E2 VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode

* pull copy, flipped to IP
XMnd F1N DP VSSA VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ short and narrow, so the copy restarts fast from a few nA
XMndc DP CN F1N VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ wide, low Vgs leaves the mirror room
XMnc F2N DP VSSA VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ mirror
XMncc FP CN F2N VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ cascode
XMpf E3 FP VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror
XMpfc FP CP E3 VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode
XMpg E4 FP VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ mirror
XMpgc IP CP E4 VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ cascode

* zero-signal replica of the output stage. Its stack halves meet on X, and its followers'
* sources float on XR, where the two idle currents balance exactly as the main stage's
* do at zero input. Tying XR to X instead would push the followers' unequal DIBL, about
* 20 nA, into X as an input offset.
XMtnr GNS PB VDDA VDDA sg13_hv_pmos w=3.43u l=2u as=1.166p ad=1.166p ps=7.54u pd=7.54u $ 1 uA, 2 % under a quarter of the stack current (14u of the tail's 128u), to match the stack's density
XMtnrc GNR CQ GNS VDDA sg13_hv_pmos w=1.75u l=2u as=0.595p ad=0.595p ps=4.18u pd=4.18u $ cascode, as Mqc2
XMtcr BSS PB VDDA VDDA sg13_hv_pmos w=3.43u l=2u as=1.166p ad=1.166p ps=7.54u pd=7.54u $ same, into the sink diode
XMtcrc BSR CQ BSS VDDA sg13_hv_pmos w=1.75u l=2u as=0.595p ad=0.595p ps=4.18u pd=4.18u $ cascode
XMbdr BSR BSR VSSA VSSA sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ sink diode, long against the drain voltage
XMbpr GPR BSR VSSA VSSA sg13_hv_nmos w=2u l=8u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches the diode
XMsnr0 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u $ as Msn, 6 units at the replica current
XMsnr1 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsnr2 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsnr3 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsnr4 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMsnr5 GNR GNR X VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u
XMspr0 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u $ as Msp
XMspr1 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMspr2 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMspr3 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMspr4 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMspr5 GPR GPR X X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u
XMn1r DNR GNR XR VSSA sg13_hv_nmos w=56u l=0.7u as=19.04p ad=19.04p ps=112.7u pd=112.7u $ as Mn1
XMp1r DPR GPR XR X sg13_hv_pmos w=196u l=0.7u as=66.64p ad=66.64p ps=392.7u pd=392.7u $ as Mp1

* replica push copy to INR, as the push copy
XMpdr E1R DNR VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as Mpd
XMpdcr DNR CP E1R VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ as Mpdc
XMpcr E2R DNR VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as Mpc
XMpccr INR CP E2R VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ as Mpcc

* replica pull copy, flipped to IPR, as the pull copy
XMndr F1NR DPR VSSA VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Mnd
XMndcr DPR CN F1NR VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as Mndc
XMncr F2NR DPR VSSA VSSA sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ as Mnc
XMnccr FPR CN F2NR VSSA sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ as Mncc
XMpfr E3R FPR VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as Mpf
XMpfcr FPR CP E3R VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ as Mpfc
XMpgr E4R FPR VDDA VDDA sg13_hv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ as Mpg
XMpgcr IPR CP E4R VDDA sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u $ as Mpgc

* power-down clamps
XMs1 IB PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs2 PB PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs3 CP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs4 CN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs5 CO PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs7 GN PDH X VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ties GN to X, which holds Mn1 off
XMs8 GP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs9 DN PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs10 DP PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs11 FP PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs12 D1 PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs20 KC PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs13 CQ PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs14 GNR PDH X VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* GPR goes to X, not to VDDA: the replica's pMOS diodes have their n-wells on X, and
* a drain at VDDA forward-biased them into X, about 31 uA through R_in in power-down.
XMs15 GPR PDH X VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs16 DNR PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs17 DPR PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs18 FPR PDB VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMs19 XR PDH X VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCx X VSSA cparasitic c=20f
XCm M VSSA cparasitic c=10f
XCgn GN VSSA cparasitic c=10f
XCgp GP VSSA cparasitic c=10f
XCdn DN VSSA cparasitic c=15f
XCdp DP VSSA cparasitic c=15f
XCfp FP VSSA cparasitic c=15f
XCgnr GNR VSSA cparasitic c=10f
XCxr XR VSSA cparasitic c=10f
XCgpr GPR VSSA cparasitic c=10f
XCdnr DNR VSSA cparasitic c=15f
XCdpr DPR VSSA cparasitic c=15f
XCfpr FPR VSSA cparasitic c=15f
XCt T VSSA cparasitic c=5f
XCd1 D1 VSSA cparasitic c=5f
XCkc KC VSSA cparasitic c=5f
XCf1 F1 VSSA cparasitic c=5f
XCf2 F2 VSSA cparasitic c=5f
.ends

* product block, loop closed at X
.subckt vintar_vi VDDA VSSA VIN VCM IB PDH IP IN IPR INR
Xcore VDDA VSSA VIN VCM IB PDH IP IN IPR INR X X vintar_vi_core
.ends

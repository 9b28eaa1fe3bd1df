* VINTAR averager

* Conveyor forcing VAVG on R_fb, so that Iden = VAVG/R_fb. FBS is the feedback
* input, wired to FB by vintar_avg.
.subckt vintar_avg_conv VDDA VSSA VAVG FBS FB VBP VCASP PDH PDHB IDENP IDENN IRB IDENF

* 4 uA tail
XMA0 NT VBP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* pMOS pair reaches VAVG = 0; 128 um2 each, since its offset enters the reading at half weight
XMA1 N1 FBS NT VDDA sg13_hv_pmos w=32u l=4u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u
XMA2 N2 VAVG NT VDDA sg13_hv_pmos w=32u l=4u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u

* mirror load, at the current density of the second stage
XMA3 N1 N1 VSSA VSSA sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMA4 N2 N1 VSSA VSSA sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* second stage, 8 uA
XMA5 GF N2 VSSA VSSA sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 8 uA load
XMA6 GF VBP VDDA VDDA sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Miller 0.6 pF with a 6 kohm zero resistor
XCc GF NCC cap_cmim w=20u l=20u
XRz NCC N2 VSSA rppd w=1u l=23.8u b=0

* follower into R_fb, Iden up to 30 uA
XMFW NDI GF FB VSSA sg13_hv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XRf0 FB RF1 VSSA rppd w=1u l=23.8u b=0
XRf1 RF1 RF2 VSSA rppd w=1u l=23.8u b=0
XRf2 RF2 RF3 VSSA rppd w=1u l=23.8u b=0
XRf3 RF3 RF4 VSSA rppd w=1u l=23.8u b=0
XRf4 RF4 RF5 VSSA rppd w=1u l=23.8u b=0
XRf5 RF5 RF6 VSSA rppd w=1u l=23.8u b=0
XRf6 RF6 RF7 VSSA rppd w=1u l=23.8u b=0
XRf7 RF7 VSSA VSSA rppd w=1u l=23.8u b=0

* Iden mirror: a cascoded pMOS copy, turned by an nMOS mirror into two sinks
* 294 um2 each, so that the copy matches to about 0.2 %; Vsg 1.2 V at 20 uA, slow_cold
XMI0 NI0 NDI VDDA VDDA sg13_hv_pmos w=42u l=7u ng=2 as=14.28p ad=7.98p ps=85.36u pd=42.76u
XMI1 NDI VCASP NI0 VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMP0 NP0 NDI VDDA VDDA sg13_hv_pmos w=42u l=7u ng=2 as=14.28p ad=7.98p ps=85.36u pd=42.76u
XMP1 NDD VCASP NP0 VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long sinks of 1024 um2 at the old W/L: node C swings 0.3 to 0.85 V with little change of current
XMND NDX NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* The sink gates are driven by a follower, because a sink in triode between pulses kicks
* its channel charge into NDN when node C jumps. The diode XMND still sets NDN through
* the follower, and XMNC drops its drain back to about NDN so that it copies the sinks.
* 16u/1u, near weak inversion at 2.4 Iden for the most gm on NDN per microampere
XMNB VDDA NDD NDN VSSA sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* follower load, W/L twice a sink's, about 2.4 Iden: the kick decays in about 30 ns
XMNS NDN NDN VSSA VSSA sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* XMNB's size at Iden, so that NDX sits within 55 mV of NDN; at XMNB's current
* density it sat 50 mV below, and the sinks drew 0.05 % more
XMNC NDD NDD NDX VSSA sg13_hv_nmos w=16u l=1u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 3 pF holds the diode's loop well below the follower's pole on the sink gates; at
* 0.9 pF NDN undershot by more than half the kick
XCd NDD VSSA cap_cmim w=45u l=45u

XMNP IDENP NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMNN IDENN NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* Half a sink, two fingers, gives the floor loop Iden/2. The fingers are 3 % wider than
* the sinks', so that the floor loop's output stays below the main loops' floor at zero
* input (it matched to 0.6 % at every corner, either side).
XMNF IDENF NDN VSSA VSSA sg13_hv_nmos w=33u l=16u ng=2 as=11.22p ad=6.27p ps=67.36u pd=33.76u

* Iden/21 for the standing current of the core's base-current returns, whose own ratios
* cancel it; cascoded, since vintar_sqaux's diode holds IRB near 0.8 V
XMR0 NR0 NDI VDDA VDDA sg13_hv_pmos w=2u l=7u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMR1 IRB VCASP NR0 VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down
XMX3 NDI PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX6 GF PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX9 NDN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX11 NDD PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCwFB FB VSSA cparasitic c=20f
XCwGF GF VSSA cparasitic c=20f
XCwNDI NDI VSSA cparasitic c=30f
XCwNDD NDD VSSA cparasitic c=20f
XCwNDN NDN VSSA cparasitic c=30f
.ends vintar_avg_conv

* Follower that holds the 7/8 part of C_avg in fast-settle. Its input is a gate on VAVG.
* It runs whenever the bias does, and only its output switch follows FAST: turning the
* pair off would dump its gate charge onto VAVG and VHOLD. F, its output before the
* switch, also drives the post-filter in both modes.
.subckt vintar_avg_hold VDDA VSSA IN OUT VBP FASTH F

* 1 uA tail, for a slew rate of 0.28 V/us on the Miller capacitor: at 0.5 uA the output
* still slewed down from the wake-up overshoot of VAVG when FAST fell (full scale,
* slow_cold), and at 2 uA the 200 kHz reading at fast_hot had not settled 30 us after it
XMH0 NT VBP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pMOS pair, 576 um2 each for about 0.15 mV of offset; the n-well on VDDA raises Vsg, so
* that the input reaches 20 mV
XMH2 N2 IN NT VDDA sg13_hv_pmos w=48u l=12u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
XMH3 N1 F NT VDDA sg13_hv_pmos w=48u l=12u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* long load mirror, its offset divided by the pair's larger gm/I
XMH4 N1 N1 VSSA VSSA sg13_hv_nmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMH5 N2 N1 VSSA VSSA sg13_hv_nmos w=8u l=24u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* Miller capacitor, 3.6 pF: stable with the output switch open or closed
XCh F N2 cap_cmim w=49u l=49u

* output stage, 4 uA, pulls F down to a few mV
XMH6 F N2 VSSA VSSA sg13_hv_nmos w=8u l=1.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMH7 F VBP VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* output resistor, 6 units, and the output switch, closed only in fast-settle
XRh0 F RH1 VSSA rppd w=1u l=23.8u b=0
XRh1 RH1 RH2 VSSA rppd w=1u l=23.8u b=0
XRh2 RH2 RH3 VSSA rppd w=1u l=23.8u b=0
XRh3 RH3 RH4 VSSA rppd w=1u l=23.8u b=0
XRh4 RH4 RH5 VSSA rppd w=1u l=23.8u b=0
XRh5 RH5 RH6 VSSA rppd w=1u l=23.8u b=0
* small, so that it injects about 2 fC when it opens
XMHS RH6 FASTH OUT VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCwF F VSSA cparasitic c=20f
XCwN2 N2 VSSA cparasitic c=10f
.ends vintar_avg_hold

* sixteen rppd units of 6.25 kohm in series, one string of R_avg
.subckt vintar_avg_r16 A B VSSA
XR00 A N1 VSSA rppd w=1u l=23.8u b=0
XR01 N1 N2 VSSA rppd w=1u l=23.8u b=0
XR02 N2 N3 VSSA rppd w=1u l=23.8u b=0
XR03 N3 N4 VSSA rppd w=1u l=23.8u b=0
XR04 N4 N5 VSSA rppd w=1u l=23.8u b=0
XR05 N5 N6 VSSA rppd w=1u l=23.8u b=0
XR06 N6 N7 VSSA rppd w=1u l=23.8u b=0
XR07 N7 N8 VSSA rppd w=1u l=23.8u b=0
XR08 N8 N9 VSSA rppd w=1u l=23.8u b=0
XR09 N9 N10 VSSA rppd w=1u l=23.8u b=0
XR10 N10 N11 VSSA rppd w=1u l=23.8u b=0
XR11 N11 N12 VSSA rppd w=1u l=23.8u b=0
XR12 N12 N13 VSSA rppd w=1u l=23.8u b=0
XR13 N13 N14 VSSA rppd w=1u l=23.8u b=0
XR14 N14 N15 VSSA rppd w=1u l=23.8u b=0
XR15 N15 B VSSA rppd w=1u l=23.8u b=0
.ends vintar_avg_r16

* twenty narrow rppd units of 24.7 kohm in series, 494 kohm, for the ripple filters
.subckt vintar_avg_rh20 A B VSSA
XR00 A N1 VSSA rppd w=0.5u l=47.6u b=0
XR01 N1 N2 VSSA rppd w=0.5u l=47.6u b=0
XR02 N2 N3 VSSA rppd w=0.5u l=47.6u b=0
XR03 N3 N4 VSSA rppd w=0.5u l=47.6u b=0
XR04 N4 N5 VSSA rppd w=0.5u l=47.6u b=0
XR05 N5 N6 VSSA rppd w=0.5u l=47.6u b=0
XR06 N6 N7 VSSA rppd w=0.5u l=47.6u b=0
XR07 N7 N8 VSSA rppd w=0.5u l=47.6u b=0
XR08 N8 N9 VSSA rppd w=0.5u l=47.6u b=0
XR09 N9 N10 VSSA rppd w=0.5u l=47.6u b=0
XR10 N10 N11 VSSA rppd w=0.5u l=47.6u b=0
XR11 N11 N12 VSSA rppd w=0.5u l=47.6u b=0
XR12 N12 N13 VSSA rppd w=0.5u l=47.6u b=0
XR13 N13 N14 VSSA rppd w=0.5u l=47.6u b=0
XR14 N14 N15 VSSA rppd w=0.5u l=47.6u b=0
XR15 N15 N16 VSSA rppd w=0.5u l=47.6u b=0
XR16 N16 N17 VSSA rppd w=0.5u l=47.6u b=0
XR17 N17 N18 VSSA rppd w=0.5u l=47.6u b=0
XR18 N18 N19 VSSA rppd w=0.5u l=47.6u b=0
XR19 N19 B VSSA rppd w=0.5u l=47.6u b=0
.ends vintar_avg_rh20

.subckt vintar_avg VDDA VSSA ISQ IB PDH PDHB FASTH FASTHB VFILT IDENP IDENN VQH VQL IRB IDENF

* bias from the reference's 2 uA
* 2 uA diode, long for matching
XMB0 IB IB VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 uA into the pMOS bias diode
XMB1 VBP IB VSSA VSSA sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pMOS bias diode
XMB2 VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 1 uA through the cascode bias diode
XMB3 VCASP IB VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* weak diode puts VCASP about 1.2 V below VDDA
XMB4 VCASP VCASP VDDA VDDA sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 2 uA into the nMOS cascode bias stack
XMB5 VCASN VBP VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* two diodes give about 1.5 V
XMB6 VCASN VCASN NB6 VSSA sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMB7 NB6 NB6 VSSA VSSA sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u


* core rails: 6 uA builds the three-VBE rail in the core, a wide follower buffers it to VQL
XMQH VQH VBP VDDA VDDA sg13_hv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* Q3 collectors draw up to 40 uA; wide, so that VQL sags little
XMQL VDDA VQH VQL VSSA sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XMQB VQL IB VSSA VSSA sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Isq input: cascode holds the Q4 collectors near 0.9 V, low-voltage cascode mirror 32:1
* 90 uA peaks with little VGS swing
XMC0 GM VCASN ISQ VSSA sg13_hv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 32 mirror units of 7u/14u: 98 um2 each at about 8 V^-1 of gm/I for 0.4 % of ratio
* sigma, and Vsg 1.36 V at 2.8 uA a unit (90 uA peaks, slow_cold)
XMD0 ND0 GM VDDA VDDA sg13_hv_pmos w=224u l=14u ng=32 as=44.66p ad=42.56p ps=250.8u pd=236.2u
* 32 cascode units of 2u/0.5u
XMD1 GM VCASP ND0 VDDA sg13_hv_pmos w=64u l=0.5u ng=32 as=12.76p ad=12.16p ps=80.76u pd=76.16u

* a = 1/32 output unit, in place in both modes
* one mirror unit
XMO0 NO0 GM VDDA VDDA sg13_hv_pmos w=7u l=14u ng=1 as=2.38p ad=2.38p ps=14.68u pd=14.68u
* one cascode unit
XMO1 VAVG VCASP NO0 VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* R_avg, 256 units in sixteen strings, in place in both modes
XRa00 VAVG RA16 VSSA vintar_avg_r16
XRa01 RA16 RA32 VSSA vintar_avg_r16
XRa02 RA32 RA48 VSSA vintar_avg_r16
XRa03 RA48 RA64 VSSA vintar_avg_r16
XRa04 RA64 RA80 VSSA vintar_avg_r16
XRa05 RA80 RA96 VSSA vintar_avg_r16
XRa06 RA96 RA112 VSSA vintar_avg_r16
XRa07 RA112 RA128 VSSA vintar_avg_r16
XRa08 RA128 RA144 VSSA vintar_avg_r16
XRa09 RA144 RA160 VSSA vintar_avg_r16
XRa10 RA160 RA176 VSSA vintar_avg_r16
XRa11 RA176 RA192 VSSA vintar_avg_r16
XRa12 RA192 RA208 VSSA vintar_avg_r16
XRa13 RA208 RA224 VSSA vintar_avg_r16
XRa14 RA224 RA240 VSSA vintar_avg_r16
XRa15 RA240 VSSA VSSA vintar_avg_r16
* C_avg, 25 pF: 3.1 pF on VAVG, seven plates on VHOLD
* The VAVG plate is 1.7 pF, since the mirror drain and, below the ripple filters' poles,
* the filters' capacitors and the follower and conveyor gates add about 1.4 pF there, so
* that tau_fast stays at R_avg C_avg / 8.
XCa0 VAVG VSSA cap_cmim w=33.7u l=33.7u
XCa1 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa2 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa3 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa4 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa5 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa6 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa7 VHOLD VSSA cap_cmim w=45.6u l=45.6u

* fast-settle: the follower holds VHOLD at VAVG's level while FAST
* Its input sees VAVG through 1 Mohm, a pole of about 110 kHz with its pair's gate, so
* that it holds VHOLD at VAVG's mean: fed with the whole fast-settle ripple (8 % peak to
* peak at 200 kHz), its output sat about 0.6 % high, and the join carried that to VAVG.
XRhf0 VAVG VAVGM VSSA vintar_avg_rh20
XRhf1 VAVGM VAVGH VSSA vintar_avg_rh20
Xhold VDDA VSSA VAVGH VHOLD VBP FASTH VFOL vintar_avg_hold

* join VHOLD to VAVG on an RC gate edge of about 12 us (1.5 Mohm, 8 pF); the switch
* turns on over a few us, several input periods, starting about 4 us after FAST falls
* about 3 kohm at tt once on; a few fC of channel charge
XMJ0 VAVG GJ VHOLD VSSA sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the gate low in fast-settle, so that the join opens at once
XMJ1 GJ FASTH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRg00 FASTHB RG1 VSSA rppd w=0.5u l=47.6u b=0
XRg01 RG1 RG2 VSSA rppd w=0.5u l=47.6u b=0
XRg02 RG2 RG3 VSSA rppd w=0.5u l=47.6u b=0
XRg03 RG3 RG4 VSSA rppd w=0.5u l=47.6u b=0
XRg04 RG4 RG5 VSSA rppd w=0.5u l=47.6u b=0
XRg05 RG5 RG6 VSSA rppd w=0.5u l=47.6u b=0
XRg06 RG6 RG7 VSSA rppd w=0.5u l=47.6u b=0
XRg07 RG7 RG8 VSSA rppd w=0.5u l=47.6u b=0
XRg08 RG8 RG9 VSSA rppd w=0.5u l=47.6u b=0
XRg09 RG9 RG10 VSSA rppd w=0.5u l=47.6u b=0
XRg10 RG10 RG11 VSSA rppd w=0.5u l=47.6u b=0
XRg11 RG11 RG12 VSSA rppd w=0.5u l=47.6u b=0
XRg12 RG12 RG13 VSSA rppd w=0.5u l=47.6u b=0
XRg13 RG13 RG14 VSSA rppd w=0.5u l=47.6u b=0
XRg14 RG14 RG15 VSSA rppd w=0.5u l=47.6u b=0
XRg15 RG15 RG16 VSSA rppd w=0.5u l=47.6u b=0
XRg16 RG16 RG17 VSSA rppd w=0.5u l=47.6u b=0
XRg17 RG17 RG18 VSSA rppd w=0.5u l=47.6u b=0
XRg18 RG18 RG19 VSSA rppd w=0.5u l=47.6u b=0
XRg19 RG19 RG20 VSSA rppd w=0.5u l=47.6u b=0
XRg20 RG20 RG21 VSSA rppd w=0.5u l=47.6u b=0
XRg21 RG21 RG22 VSSA rppd w=0.5u l=47.6u b=0
XRg22 RG22 RG23 VSSA rppd w=0.5u l=47.6u b=0
XRg23 RG23 RG24 VSSA rppd w=0.5u l=47.6u b=0
XRg24 RG24 RG25 VSSA rppd w=0.5u l=47.6u b=0
XRg25 RG25 RG26 VSSA rppd w=0.5u l=47.6u b=0
XRg26 RG26 RG27 VSSA rppd w=0.5u l=47.6u b=0
XRg27 RG27 RG28 VSSA rppd w=0.5u l=47.6u b=0
XRg28 RG28 RG29 VSSA rppd w=0.5u l=47.6u b=0
XRg29 RG29 RG30 VSSA rppd w=0.5u l=47.6u b=0
XRg30 RG30 RG31 VSSA rppd w=0.5u l=47.6u b=0
XRg31 RG31 RG32 VSSA rppd w=0.5u l=47.6u b=0
XRg32 RG32 RG33 VSSA rppd w=0.5u l=47.6u b=0
XRg33 RG33 RG34 VSSA rppd w=0.5u l=47.6u b=0
XRg34 RG34 RG35 VSSA rppd w=0.5u l=47.6u b=0
XRg35 RG35 RG36 VSSA rppd w=0.5u l=47.6u b=0
XRg36 RG36 RG37 VSSA rppd w=0.5u l=47.6u b=0
XRg37 RG37 RG38 VSSA rppd w=0.5u l=47.6u b=0
XRg38 RG38 RG39 VSSA rppd w=0.5u l=47.6u b=0
XRg39 RG39 RG40 VSSA rppd w=0.5u l=47.6u b=0
XRg40 RG40 RG41 VSSA rppd w=0.5u l=47.6u b=0
XRg41 RG41 RG42 VSSA rppd w=0.5u l=47.6u b=0
XRg42 RG42 RG43 VSSA rppd w=0.5u l=47.6u b=0
XRg43 RG43 RG44 VSSA rppd w=0.5u l=47.6u b=0
XRg44 RG44 RG45 VSSA rppd w=0.5u l=47.6u b=0
XRg45 RG45 RG46 VSSA rppd w=0.5u l=47.6u b=0
XRg46 RG46 RG47 VSSA rppd w=0.5u l=47.6u b=0
XRg47 RG47 RG48 VSSA rppd w=0.5u l=47.6u b=0
XRg48 RG48 RG49 VSSA rppd w=0.5u l=47.6u b=0
XRg49 RG49 RG50 VSSA rppd w=0.5u l=47.6u b=0
XRg50 RG50 RG51 VSSA rppd w=0.5u l=47.6u b=0
XRg51 RG51 RG52 VSSA rppd w=0.5u l=47.6u b=0
XRg52 RG52 RG53 VSSA rppd w=0.5u l=47.6u b=0
XRg53 RG53 RG54 VSSA rppd w=0.5u l=47.6u b=0
XRg54 RG54 RG55 VSSA rppd w=0.5u l=47.6u b=0
XRg55 RG55 RG56 VSSA rppd w=0.5u l=47.6u b=0
XRg56 RG56 RG57 VSSA rppd w=0.5u l=47.6u b=0
XRg57 RG57 RG58 VSSA rppd w=0.5u l=47.6u b=0
XRg58 RG58 RG59 VSSA rppd w=0.5u l=47.6u b=0
XRg59 RG59 GJ VSSA rppd w=0.5u l=47.6u b=0
XCg GJ VSSA cap_cmim w=73u l=73u

* conveyor
* It takes VAVG through a low-pass of about 80 kHz (3.46 Mohm, 0.3 pF and its own gate):
* the a mirror and the Iden path lag at the ripple's frequency, and a divisor that
* carries the fast-settle ripple with that lag raised the loop's fast-settle level by
* 0.4 % at 500 kHz and 2 % at 200 kHz over its settled one. The pole sits above the
* fast-settle loop's crossover of about 65 kHz, and its capacitance loads VAVG only
* below it; an RC with 3.1 pF there had doubled tau_fast (doc/failures.md).
XRif0 VAVG VIF1 VSSA vintar_avg_rh20
XRif1 VIF1 VIF2 VSSA vintar_avg_rh20
XRif2 VIF2 VIF3 VSSA vintar_avg_rh20
XRif3 VIF3 VIF4 VSSA vintar_avg_rh20
XRif4 VIF4 VIF5 VSSA vintar_avg_rh20
XRif5 VIF5 VIF6 VSSA vintar_avg_rh20
XRif6 VIF6 VAVGF VSSA vintar_avg_rh20
XCif VAVGF VSSA cap_cmim w=14.1u l=14.1u
Xconv VDDA VSSA VAVGF FB FB VBP VCASP PDH PDHB IDENP IDENN IRB IDENF vintar_avg_conv

* post-filter, 26 units and 12 pF, outside the loop (design review R5)
* It hangs on the follower's output, so that its 12 pF loads neither VAVG nor VHOLD:
* tau stays at R_avg C_avg = 40 us instead of 59 us, and the reading settles with
* tau/2 after the release of FAST.
XRp00 VFOL RP1 VSSA rppd w=1u l=23.8u b=0
XRp01 RP1 RP2 VSSA rppd w=1u l=23.8u b=0
XRp02 RP2 RP3 VSSA rppd w=1u l=23.8u b=0
XRp03 RP3 RP4 VSSA rppd w=1u l=23.8u b=0
XRp04 RP4 RP5 VSSA rppd w=1u l=23.8u b=0
XRp05 RP5 RP6 VSSA rppd w=1u l=23.8u b=0
XRp06 RP6 RP7 VSSA rppd w=1u l=23.8u b=0
XRp07 RP7 RP8 VSSA rppd w=1u l=23.8u b=0
XRp08 RP8 RP9 VSSA rppd w=1u l=23.8u b=0
XRp09 RP9 RP10 VSSA rppd w=1u l=23.8u b=0
XRp10 RP10 RP11 VSSA rppd w=1u l=23.8u b=0
XRp11 RP11 RP12 VSSA rppd w=1u l=23.8u b=0
XRp12 RP12 RP13 VSSA rppd w=1u l=23.8u b=0
XRp13 RP13 RP14 VSSA rppd w=1u l=23.8u b=0
XRp14 RP14 RP15 VSSA rppd w=1u l=23.8u b=0
XRp15 RP15 RP16 VSSA rppd w=1u l=23.8u b=0
XRp16 RP16 RP17 VSSA rppd w=1u l=23.8u b=0
XRp17 RP17 RP18 VSSA rppd w=1u l=23.8u b=0
XRp18 RP18 RP19 VSSA rppd w=1u l=23.8u b=0
XRp19 RP19 RP20 VSSA rppd w=1u l=23.8u b=0
XRp20 RP20 RP21 VSSA rppd w=1u l=23.8u b=0
XRp21 RP21 RP22 VSSA rppd w=1u l=23.8u b=0
XRp22 RP22 RP23 VSSA rppd w=1u l=23.8u b=0
XRp23 RP23 RP24 VSSA rppd w=1u l=23.8u b=0
XRp24 RP24 RP25 VSSA rppd w=1u l=23.8u b=0
XRp25 RP25 VFILT VSSA rppd w=1u l=23.8u b=0
XCp0 VFILT VSSA cap_cmim w=63.2u l=63.2u
XCp1 VFILT VSSA cap_cmim w=63.2u l=63.2u

* power-down: bias rails to their off levels, both capacitors discharged
XMX0 VBP PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX1 VCASP PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX2 GM PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


XMX4 IB PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX5 VCASN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u


* discharges 25 pF within a few us
XMX7 VAVG PDH VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMX8 VFILT PDH VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMX10 VHOLD PDH VSSA VSSA sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u


* wire loads
XCwGM GM VSSA cparasitic c=40f
XCwVAVG VAVG VSSA cparasitic c=60f
XCwIDENP IDENP VSSA cparasitic c=30f
XCwIDENN IDENN VSSA cparasitic c=30f
XCwISQ ISQ VSSA cparasitic c=30f
XCwVFILT VFILT VSSA cparasitic c=20f
XCwVHOLD VHOLD VSSA cparasitic c=40f
XCwGJ GJ VSSA cparasitic c=10f
.ends vintar_avg

* VINTAR averager

* Conveyor forcing VAVG on R_fb, so that Iden = VAVG/R_fb. FBS is the feedback
* input, wired to FB by vintar_avg.
.subckt vintar_avg_conv VDDA VSSA VAVG FBS FB VBP VCASP PDH PDHB IDENP IDENN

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
XMP1 NDN VCASP NP0 VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* long sinks of 1024 um2 at the old W/L: node C swings 0.3 to 0.85 V with little change of current
XMND NDN NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMNP IDENP NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
XMNN IDENN NDN VSSA VSSA sg13_hv_nmos w=64u l=16u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* power-down
XMX3 NDI PDHB VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX6 GF PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMX9 NDN PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCwFB FB VSSA cparasitic c=20f
XCwGF GF VSSA cparasitic c=20f
XCwNDI NDI VSSA cparasitic c=30f
.ends vintar_avg_conv

* Follower that holds the 7/8 part of C_avg in fast-settle. Its input is a gate on VAVG.
* It runs whenever the bias does, and only its output switch follows FAST: turning the
* pair off would dump its gate charge onto VAVG and VHOLD.
.subckt vintar_avg_hold VDDA VSSA IN OUT VBP FASTH

* 0.5 uA tail
XMH0 NT VBP VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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

.subckt vintar_avg VDDA VSSA ISQ IB PDH PDHB FASTH FASTHB VFILT IDENP IDENN VQH VQL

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

* R_avg, 256 units, in place in both modes
XRa000 VAVG RA1 VSSA rppd w=1u l=23.8u b=0
XRa001 RA1 RA2 VSSA rppd w=1u l=23.8u b=0
XRa002 RA2 RA3 VSSA rppd w=1u l=23.8u b=0
XRa003 RA3 RA4 VSSA rppd w=1u l=23.8u b=0
XRa004 RA4 RA5 VSSA rppd w=1u l=23.8u b=0
XRa005 RA5 RA6 VSSA rppd w=1u l=23.8u b=0
XRa006 RA6 RA7 VSSA rppd w=1u l=23.8u b=0
XRa007 RA7 RA8 VSSA rppd w=1u l=23.8u b=0
XRa008 RA8 RA9 VSSA rppd w=1u l=23.8u b=0
XRa009 RA9 RA10 VSSA rppd w=1u l=23.8u b=0
XRa010 RA10 RA11 VSSA rppd w=1u l=23.8u b=0
XRa011 RA11 RA12 VSSA rppd w=1u l=23.8u b=0
XRa012 RA12 RA13 VSSA rppd w=1u l=23.8u b=0
XRa013 RA13 RA14 VSSA rppd w=1u l=23.8u b=0
XRa014 RA14 RA15 VSSA rppd w=1u l=23.8u b=0
XRa015 RA15 RA16 VSSA rppd w=1u l=23.8u b=0
XRa016 RA16 RA17 VSSA rppd w=1u l=23.8u b=0
XRa017 RA17 RA18 VSSA rppd w=1u l=23.8u b=0
XRa018 RA18 RA19 VSSA rppd w=1u l=23.8u b=0
XRa019 RA19 RA20 VSSA rppd w=1u l=23.8u b=0
XRa020 RA20 RA21 VSSA rppd w=1u l=23.8u b=0
XRa021 RA21 RA22 VSSA rppd w=1u l=23.8u b=0
XRa022 RA22 RA23 VSSA rppd w=1u l=23.8u b=0
XRa023 RA23 RA24 VSSA rppd w=1u l=23.8u b=0
XRa024 RA24 RA25 VSSA rppd w=1u l=23.8u b=0
XRa025 RA25 RA26 VSSA rppd w=1u l=23.8u b=0
XRa026 RA26 RA27 VSSA rppd w=1u l=23.8u b=0
XRa027 RA27 RA28 VSSA rppd w=1u l=23.8u b=0
XRa028 RA28 RA29 VSSA rppd w=1u l=23.8u b=0
XRa029 RA29 RA30 VSSA rppd w=1u l=23.8u b=0
XRa030 RA30 RA31 VSSA rppd w=1u l=23.8u b=0
XRa031 RA31 RA32 VSSA rppd w=1u l=23.8u b=0
XRa032 RA32 RA33 VSSA rppd w=1u l=23.8u b=0
XRa033 RA33 RA34 VSSA rppd w=1u l=23.8u b=0
XRa034 RA34 RA35 VSSA rppd w=1u l=23.8u b=0
XRa035 RA35 RA36 VSSA rppd w=1u l=23.8u b=0
XRa036 RA36 RA37 VSSA rppd w=1u l=23.8u b=0
XRa037 RA37 RA38 VSSA rppd w=1u l=23.8u b=0
XRa038 RA38 RA39 VSSA rppd w=1u l=23.8u b=0
XRa039 RA39 RA40 VSSA rppd w=1u l=23.8u b=0
XRa040 RA40 RA41 VSSA rppd w=1u l=23.8u b=0
XRa041 RA41 RA42 VSSA rppd w=1u l=23.8u b=0
XRa042 RA42 RA43 VSSA rppd w=1u l=23.8u b=0
XRa043 RA43 RA44 VSSA rppd w=1u l=23.8u b=0
XRa044 RA44 RA45 VSSA rppd w=1u l=23.8u b=0
XRa045 RA45 RA46 VSSA rppd w=1u l=23.8u b=0
XRa046 RA46 RA47 VSSA rppd w=1u l=23.8u b=0
XRa047 RA47 RA48 VSSA rppd w=1u l=23.8u b=0
XRa048 RA48 RA49 VSSA rppd w=1u l=23.8u b=0
XRa049 RA49 RA50 VSSA rppd w=1u l=23.8u b=0
XRa050 RA50 RA51 VSSA rppd w=1u l=23.8u b=0
XRa051 RA51 RA52 VSSA rppd w=1u l=23.8u b=0
XRa052 RA52 RA53 VSSA rppd w=1u l=23.8u b=0
XRa053 RA53 RA54 VSSA rppd w=1u l=23.8u b=0
XRa054 RA54 RA55 VSSA rppd w=1u l=23.8u b=0
XRa055 RA55 RA56 VSSA rppd w=1u l=23.8u b=0
XRa056 RA56 RA57 VSSA rppd w=1u l=23.8u b=0
XRa057 RA57 RA58 VSSA rppd w=1u l=23.8u b=0
XRa058 RA58 RA59 VSSA rppd w=1u l=23.8u b=0
XRa059 RA59 RA60 VSSA rppd w=1u l=23.8u b=0
XRa060 RA60 RA61 VSSA rppd w=1u l=23.8u b=0
XRa061 RA61 RA62 VSSA rppd w=1u l=23.8u b=0
XRa062 RA62 RA63 VSSA rppd w=1u l=23.8u b=0
XRa063 RA63 RA64 VSSA rppd w=1u l=23.8u b=0
XRa064 RA64 RA65 VSSA rppd w=1u l=23.8u b=0
XRa065 RA65 RA66 VSSA rppd w=1u l=23.8u b=0
XRa066 RA66 RA67 VSSA rppd w=1u l=23.8u b=0
XRa067 RA67 RA68 VSSA rppd w=1u l=23.8u b=0
XRa068 RA68 RA69 VSSA rppd w=1u l=23.8u b=0
XRa069 RA69 RA70 VSSA rppd w=1u l=23.8u b=0
XRa070 RA70 RA71 VSSA rppd w=1u l=23.8u b=0
XRa071 RA71 RA72 VSSA rppd w=1u l=23.8u b=0
XRa072 RA72 RA73 VSSA rppd w=1u l=23.8u b=0
XRa073 RA73 RA74 VSSA rppd w=1u l=23.8u b=0
XRa074 RA74 RA75 VSSA rppd w=1u l=23.8u b=0
XRa075 RA75 RA76 VSSA rppd w=1u l=23.8u b=0
XRa076 RA76 RA77 VSSA rppd w=1u l=23.8u b=0
XRa077 RA77 RA78 VSSA rppd w=1u l=23.8u b=0
XRa078 RA78 RA79 VSSA rppd w=1u l=23.8u b=0
XRa079 RA79 RA80 VSSA rppd w=1u l=23.8u b=0
XRa080 RA80 RA81 VSSA rppd w=1u l=23.8u b=0
XRa081 RA81 RA82 VSSA rppd w=1u l=23.8u b=0
XRa082 RA82 RA83 VSSA rppd w=1u l=23.8u b=0
XRa083 RA83 RA84 VSSA rppd w=1u l=23.8u b=0
XRa084 RA84 RA85 VSSA rppd w=1u l=23.8u b=0
XRa085 RA85 RA86 VSSA rppd w=1u l=23.8u b=0
XRa086 RA86 RA87 VSSA rppd w=1u l=23.8u b=0
XRa087 RA87 RA88 VSSA rppd w=1u l=23.8u b=0
XRa088 RA88 RA89 VSSA rppd w=1u l=23.8u b=0
XRa089 RA89 RA90 VSSA rppd w=1u l=23.8u b=0
XRa090 RA90 RA91 VSSA rppd w=1u l=23.8u b=0
XRa091 RA91 RA92 VSSA rppd w=1u l=23.8u b=0
XRa092 RA92 RA93 VSSA rppd w=1u l=23.8u b=0
XRa093 RA93 RA94 VSSA rppd w=1u l=23.8u b=0
XRa094 RA94 RA95 VSSA rppd w=1u l=23.8u b=0
XRa095 RA95 RA96 VSSA rppd w=1u l=23.8u b=0
XRa096 RA96 RA97 VSSA rppd w=1u l=23.8u b=0
XRa097 RA97 RA98 VSSA rppd w=1u l=23.8u b=0
XRa098 RA98 RA99 VSSA rppd w=1u l=23.8u b=0
XRa099 RA99 RA100 VSSA rppd w=1u l=23.8u b=0
XRa100 RA100 RA101 VSSA rppd w=1u l=23.8u b=0
XRa101 RA101 RA102 VSSA rppd w=1u l=23.8u b=0
XRa102 RA102 RA103 VSSA rppd w=1u l=23.8u b=0
XRa103 RA103 RA104 VSSA rppd w=1u l=23.8u b=0
XRa104 RA104 RA105 VSSA rppd w=1u l=23.8u b=0
XRa105 RA105 RA106 VSSA rppd w=1u l=23.8u b=0
XRa106 RA106 RA107 VSSA rppd w=1u l=23.8u b=0
XRa107 RA107 RA108 VSSA rppd w=1u l=23.8u b=0
XRa108 RA108 RA109 VSSA rppd w=1u l=23.8u b=0
XRa109 RA109 RA110 VSSA rppd w=1u l=23.8u b=0
XRa110 RA110 RA111 VSSA rppd w=1u l=23.8u b=0
XRa111 RA111 RA112 VSSA rppd w=1u l=23.8u b=0
XRa112 RA112 RA113 VSSA rppd w=1u l=23.8u b=0
XRa113 RA113 RA114 VSSA rppd w=1u l=23.8u b=0
XRa114 RA114 RA115 VSSA rppd w=1u l=23.8u b=0
XRa115 RA115 RA116 VSSA rppd w=1u l=23.8u b=0
XRa116 RA116 RA117 VSSA rppd w=1u l=23.8u b=0
XRa117 RA117 RA118 VSSA rppd w=1u l=23.8u b=0
XRa118 RA118 RA119 VSSA rppd w=1u l=23.8u b=0
XRa119 RA119 RA120 VSSA rppd w=1u l=23.8u b=0
XRa120 RA120 RA121 VSSA rppd w=1u l=23.8u b=0
XRa121 RA121 RA122 VSSA rppd w=1u l=23.8u b=0
XRa122 RA122 RA123 VSSA rppd w=1u l=23.8u b=0
XRa123 RA123 RA124 VSSA rppd w=1u l=23.8u b=0
XRa124 RA124 RA125 VSSA rppd w=1u l=23.8u b=0
XRa125 RA125 RA126 VSSA rppd w=1u l=23.8u b=0
XRa126 RA126 RA127 VSSA rppd w=1u l=23.8u b=0
XRa127 RA127 RA128 VSSA rppd w=1u l=23.8u b=0
XRa128 RA128 RA129 VSSA rppd w=1u l=23.8u b=0
XRa129 RA129 RA130 VSSA rppd w=1u l=23.8u b=0
XRa130 RA130 RA131 VSSA rppd w=1u l=23.8u b=0
XRa131 RA131 RA132 VSSA rppd w=1u l=23.8u b=0
XRa132 RA132 RA133 VSSA rppd w=1u l=23.8u b=0
XRa133 RA133 RA134 VSSA rppd w=1u l=23.8u b=0
XRa134 RA134 RA135 VSSA rppd w=1u l=23.8u b=0
XRa135 RA135 RA136 VSSA rppd w=1u l=23.8u b=0
XRa136 RA136 RA137 VSSA rppd w=1u l=23.8u b=0
XRa137 RA137 RA138 VSSA rppd w=1u l=23.8u b=0
XRa138 RA138 RA139 VSSA rppd w=1u l=23.8u b=0
XRa139 RA139 RA140 VSSA rppd w=1u l=23.8u b=0
XRa140 RA140 RA141 VSSA rppd w=1u l=23.8u b=0
XRa141 RA141 RA142 VSSA rppd w=1u l=23.8u b=0
XRa142 RA142 RA143 VSSA rppd w=1u l=23.8u b=0
XRa143 RA143 RA144 VSSA rppd w=1u l=23.8u b=0
XRa144 RA144 RA145 VSSA rppd w=1u l=23.8u b=0
XRa145 RA145 RA146 VSSA rppd w=1u l=23.8u b=0
XRa146 RA146 RA147 VSSA rppd w=1u l=23.8u b=0
XRa147 RA147 RA148 VSSA rppd w=1u l=23.8u b=0
XRa148 RA148 RA149 VSSA rppd w=1u l=23.8u b=0
XRa149 RA149 RA150 VSSA rppd w=1u l=23.8u b=0
XRa150 RA150 RA151 VSSA rppd w=1u l=23.8u b=0
XRa151 RA151 RA152 VSSA rppd w=1u l=23.8u b=0
XRa152 RA152 RA153 VSSA rppd w=1u l=23.8u b=0
XRa153 RA153 RA154 VSSA rppd w=1u l=23.8u b=0
XRa154 RA154 RA155 VSSA rppd w=1u l=23.8u b=0
XRa155 RA155 RA156 VSSA rppd w=1u l=23.8u b=0
XRa156 RA156 RA157 VSSA rppd w=1u l=23.8u b=0
XRa157 RA157 RA158 VSSA rppd w=1u l=23.8u b=0
XRa158 RA158 RA159 VSSA rppd w=1u l=23.8u b=0
XRa159 RA159 RA160 VSSA rppd w=1u l=23.8u b=0
XRa160 RA160 RA161 VSSA rppd w=1u l=23.8u b=0
XRa161 RA161 RA162 VSSA rppd w=1u l=23.8u b=0
XRa162 RA162 RA163 VSSA rppd w=1u l=23.8u b=0
XRa163 RA163 RA164 VSSA rppd w=1u l=23.8u b=0
XRa164 RA164 RA165 VSSA rppd w=1u l=23.8u b=0
XRa165 RA165 RA166 VSSA rppd w=1u l=23.8u b=0
XRa166 RA166 RA167 VSSA rppd w=1u l=23.8u b=0
XRa167 RA167 RA168 VSSA rppd w=1u l=23.8u b=0
XRa168 RA168 RA169 VSSA rppd w=1u l=23.8u b=0
XRa169 RA169 RA170 VSSA rppd w=1u l=23.8u b=0
XRa170 RA170 RA171 VSSA rppd w=1u l=23.8u b=0
XRa171 RA171 RA172 VSSA rppd w=1u l=23.8u b=0
XRa172 RA172 RA173 VSSA rppd w=1u l=23.8u b=0
XRa173 RA173 RA174 VSSA rppd w=1u l=23.8u b=0
XRa174 RA174 RA175 VSSA rppd w=1u l=23.8u b=0
XRa175 RA175 RA176 VSSA rppd w=1u l=23.8u b=0
XRa176 RA176 RA177 VSSA rppd w=1u l=23.8u b=0
XRa177 RA177 RA178 VSSA rppd w=1u l=23.8u b=0
XRa178 RA178 RA179 VSSA rppd w=1u l=23.8u b=0
XRa179 RA179 RA180 VSSA rppd w=1u l=23.8u b=0
XRa180 RA180 RA181 VSSA rppd w=1u l=23.8u b=0
XRa181 RA181 RA182 VSSA rppd w=1u l=23.8u b=0
XRa182 RA182 RA183 VSSA rppd w=1u l=23.8u b=0
XRa183 RA183 RA184 VSSA rppd w=1u l=23.8u b=0
XRa184 RA184 RA185 VSSA rppd w=1u l=23.8u b=0
XRa185 RA185 RA186 VSSA rppd w=1u l=23.8u b=0
XRa186 RA186 RA187 VSSA rppd w=1u l=23.8u b=0
XRa187 RA187 RA188 VSSA rppd w=1u l=23.8u b=0
XRa188 RA188 RA189 VSSA rppd w=1u l=23.8u b=0
XRa189 RA189 RA190 VSSA rppd w=1u l=23.8u b=0
XRa190 RA190 RA191 VSSA rppd w=1u l=23.8u b=0
XRa191 RA191 RA192 VSSA rppd w=1u l=23.8u b=0
XRa192 RA192 RA193 VSSA rppd w=1u l=23.8u b=0
XRa193 RA193 RA194 VSSA rppd w=1u l=23.8u b=0
XRa194 RA194 RA195 VSSA rppd w=1u l=23.8u b=0
XRa195 RA195 RA196 VSSA rppd w=1u l=23.8u b=0
XRa196 RA196 RA197 VSSA rppd w=1u l=23.8u b=0
XRa197 RA197 RA198 VSSA rppd w=1u l=23.8u b=0
XRa198 RA198 RA199 VSSA rppd w=1u l=23.8u b=0
XRa199 RA199 RA200 VSSA rppd w=1u l=23.8u b=0
XRa200 RA200 RA201 VSSA rppd w=1u l=23.8u b=0
XRa201 RA201 RA202 VSSA rppd w=1u l=23.8u b=0
XRa202 RA202 RA203 VSSA rppd w=1u l=23.8u b=0
XRa203 RA203 RA204 VSSA rppd w=1u l=23.8u b=0
XRa204 RA204 RA205 VSSA rppd w=1u l=23.8u b=0
XRa205 RA205 RA206 VSSA rppd w=1u l=23.8u b=0
XRa206 RA206 RA207 VSSA rppd w=1u l=23.8u b=0
XRa207 RA207 RA208 VSSA rppd w=1u l=23.8u b=0
XRa208 RA208 RA209 VSSA rppd w=1u l=23.8u b=0
XRa209 RA209 RA210 VSSA rppd w=1u l=23.8u b=0
XRa210 RA210 RA211 VSSA rppd w=1u l=23.8u b=0
XRa211 RA211 RA212 VSSA rppd w=1u l=23.8u b=0
XRa212 RA212 RA213 VSSA rppd w=1u l=23.8u b=0
XRa213 RA213 RA214 VSSA rppd w=1u l=23.8u b=0
XRa214 RA214 RA215 VSSA rppd w=1u l=23.8u b=0
XRa215 RA215 RA216 VSSA rppd w=1u l=23.8u b=0
XRa216 RA216 RA217 VSSA rppd w=1u l=23.8u b=0
XRa217 RA217 RA218 VSSA rppd w=1u l=23.8u b=0
XRa218 RA218 RA219 VSSA rppd w=1u l=23.8u b=0
XRa219 RA219 RA220 VSSA rppd w=1u l=23.8u b=0
XRa220 RA220 RA221 VSSA rppd w=1u l=23.8u b=0
XRa221 RA221 RA222 VSSA rppd w=1u l=23.8u b=0
XRa222 RA222 RA223 VSSA rppd w=1u l=23.8u b=0
XRa223 RA223 RA224 VSSA rppd w=1u l=23.8u b=0
XRa224 RA224 RA225 VSSA rppd w=1u l=23.8u b=0
XRa225 RA225 RA226 VSSA rppd w=1u l=23.8u b=0
XRa226 RA226 RA227 VSSA rppd w=1u l=23.8u b=0
XRa227 RA227 RA228 VSSA rppd w=1u l=23.8u b=0
XRa228 RA228 RA229 VSSA rppd w=1u l=23.8u b=0
XRa229 RA229 RA230 VSSA rppd w=1u l=23.8u b=0
XRa230 RA230 RA231 VSSA rppd w=1u l=23.8u b=0
XRa231 RA231 RA232 VSSA rppd w=1u l=23.8u b=0
XRa232 RA232 RA233 VSSA rppd w=1u l=23.8u b=0
XRa233 RA233 RA234 VSSA rppd w=1u l=23.8u b=0
XRa234 RA234 RA235 VSSA rppd w=1u l=23.8u b=0
XRa235 RA235 RA236 VSSA rppd w=1u l=23.8u b=0
XRa236 RA236 RA237 VSSA rppd w=1u l=23.8u b=0
XRa237 RA237 RA238 VSSA rppd w=1u l=23.8u b=0
XRa238 RA238 RA239 VSSA rppd w=1u l=23.8u b=0
XRa239 RA239 RA240 VSSA rppd w=1u l=23.8u b=0
XRa240 RA240 RA241 VSSA rppd w=1u l=23.8u b=0
XRa241 RA241 RA242 VSSA rppd w=1u l=23.8u b=0
XRa242 RA242 RA243 VSSA rppd w=1u l=23.8u b=0
XRa243 RA243 RA244 VSSA rppd w=1u l=23.8u b=0
XRa244 RA244 RA245 VSSA rppd w=1u l=23.8u b=0
XRa245 RA245 RA246 VSSA rppd w=1u l=23.8u b=0
XRa246 RA246 RA247 VSSA rppd w=1u l=23.8u b=0
XRa247 RA247 RA248 VSSA rppd w=1u l=23.8u b=0
XRa248 RA248 RA249 VSSA rppd w=1u l=23.8u b=0
XRa249 RA249 RA250 VSSA rppd w=1u l=23.8u b=0
XRa250 RA250 RA251 VSSA rppd w=1u l=23.8u b=0
XRa251 RA251 RA252 VSSA rppd w=1u l=23.8u b=0
XRa252 RA252 RA253 VSSA rppd w=1u l=23.8u b=0
XRa253 RA253 RA254 VSSA rppd w=1u l=23.8u b=0
XRa254 RA254 RA255 VSSA rppd w=1u l=23.8u b=0
XRa255 RA255 VSSA VSSA rppd w=1u l=23.8u b=0
* C_avg, 25 pF: 3.1 pF on VAVG, seven plates on VHOLD
* The VAVG plate is 2.0 pF, since the follower and conveyor gates and the mirror drain add
* about 1.1 pF there, so that tau_fast stays at R_avg C_avg / 8.
XCa0 VAVG VSSA cap_cmim w=36.5u l=36.5u
XCa1 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa2 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa3 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa4 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa5 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa6 VHOLD VSSA cap_cmim w=45.6u l=45.6u
XCa7 VHOLD VSSA cap_cmim w=45.6u l=45.6u

* fast-settle: the follower holds VHOLD at VAVG's level while FAST
Xhold VDDA VSSA VAVG VHOLD VBP FASTH vintar_avg_hold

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
Xconv VDDA VSSA VAVG FB FB VBP VCASP PDH PDHB IDENP IDENN vintar_avg_conv

* post-filter, 26 units and 12 pF
* It hangs on VHOLD, so that its 12 pF never loads VAVG in fast-settle.
XRp00 VHOLD RP1 VSSA rppd w=1u l=23.8u b=0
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

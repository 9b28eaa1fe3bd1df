* VINTAR output buffer

* Amplifier with its inverting input on its own pin VFB, so that a bench can break the
* loop there; vintar_buf below closes it.
.subckt vintar_buf_amp VDDA VSSA VFILT VFB IB PDH VOUT

* power-down inverter
* minimum-size logic, no static current
XMPI pdl PDH VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI pdl PDH VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias from IB
* 2 uA diode, long channel for mirror matching
XMNB IB IB VSSA VSSA sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2 uA into the pMOS bias diode
XMNPB pb IB VSSA VSSA sg13_hv_nmos w=8u l=8u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 2 uA pMOS reference, long channel for mirror matching
XMPPB pb pb VDDA VDDA sg13_hv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 1 uA into the pMOS cascode bias
XMNPC pc IB VSSA VSSA sg13_hv_nmos w=4u l=8u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* narrow diode, sets the top sources near 0.4 V drop
XMPPC pc pc VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1 uA into the nMOS cascode bias
XMPNC nc2 pb VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* narrow diode, sets the folding nodes near 0.35 V
XMNNC nc nc VSSA VSSA sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* upper cascode bias, one VGS above nc
XMNNC2 nc2 nc2 nc VSSA sg13_hv_nmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 6 uA tail
XMPT tail pb VDDA VDDA sg13_hv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
* 128 um2 each for 0.56 mV offset sigma (4.5 mV um per device), bulk at source for input range
XMPN d1 VFB tail tail sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMPP d2 VFILT tail tail sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u


* folded cascode
* 5 uA sinks, 3 uA from the pair and 2 uA for the cascodes
XMN1 d1 IB VSSA VSSA sg13_hv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMN2 d2 IB VSSA VSSA sg13_hv_nmos w=20u l=8u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 2 uA cascodes, wide for low drop
XMN5 e1 nc d1 VSSA sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN6 e2 nc d2 VSSA sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* Stack a second nMOS cascode to split the drop, because impact ionization at 2.5 V
* drain-source shunts the output at fast_hot.
XMN5B m nc2 e1 VSSA sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMN6B o1 nc2 e2 VSSA sg13_hv_nmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP5 m pc s3 VDDA sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMP6 o1 pc s4 VDDA sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 2 uA top mirror, long channel for matching
XMP3 s3 m VDDA VDDA sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XMP4 s4 m VDDA VDDA sg13_hv_pmos w=32u l=4u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* output stage
* 16 uA driver, 2 um length keeps o1 clear of the top cascode drop
XMP7 VOUT o1 VDDA VDDA sg13_hv_pmos w=16u l=2u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 16 uA sink, falls to about 4 uA in triode at 20 mV
XMN7 VOUT IB VSSA VSSA sg13_hv_nmos w=64u l=8u ng=1 as=21.76p ad=21.76p ps=128.7u pd=128.7u

* Miller compensation
* 6 pF for the dominant pole
XCC o1 cz cap_cmim w=63.2u l=63.2u
* three units, left-half-plane zero on the output pole
XRZ1 cz cz1 VSSA rppd w=1u l=23.8u b=0
XRZ2 cz1 cz2 VSSA rppd w=1u l=23.8u b=0
XRZ3 cz2 VOUT VSSA rppd w=1u l=23.8u b=0

* power-down switches
XMXNB IB PDH VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXNC nc2 PDH VSSA VSSA sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXPB pb pdl VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXPC pc pdl VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMXO1 o1 pdl VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output clamp, a few kohm on
XMXOUT VOUT PDH VSSA VSSA sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XC1 IB VSSA cparasitic c=10f
XC2 pb VDDA cparasitic c=10f
XC3 tail VSSA cparasitic c=10f
XC4 d1 VSSA cparasitic c=10f
XC5 d2 VSSA cparasitic c=10f
XC6 m VSSA cparasitic c=10f
XC7 o1 VSSA cparasitic c=20f
XC8 VFB VSSA cparasitic c=10f
XC9 pdl VSSA cparasitic c=5f
XC10 e1 VSSA cparasitic c=5f
XC11 e2 VSSA cparasitic c=5f
XC12 s4 VDDA cparasitic c=5f
XC13 cz VSSA cparasitic c=10f

.ends vintar_buf_amp

* unity-gain follower
.subckt vintar_buf VDDA VSSA VFILT IB PDH VOUT
Xamp VDDA VSSA VFILT VOUT IB PDH VOUT vintar_buf_amp
.ends vintar_buf

* VINTAR idle-floor loop

* The replica's idle currents IPR and INR enter through a collector diode each and meet
* on Q2's collector, so that Q1 and Q2 carry 2 Iq.
* With two units on each of Q1 and Q2 and one on each of Q3 and Q4, Q4 carries
* ((IPR + INR)/2)^2/IDENF, and IDENF is half of Iden, so the output is 2 Iq^2/Iden: the
* floor that the main loops add at every input. A pMOS mirror sources it into ISQ.
* An unequal IPR and INR lower the output by (IPR - INR)^2/(4 IDENF) against the
* main loops' (Ip^2 + In^2)/Iden at zero input, so the loop errs towards taking less.
* The output runs only while the main stage carries its own idle current, since the
* replica keeps its idle current while the main stage's can collapse after a wake-up.
* Units on the core's Q1 nodes copy (Ip + In)/16, and a 16:1 mirror sources Ip + In into
* DET against a sink of Iq from the replica side. Ip + In is never below 2 Iq under the
* product law. Below Iq, DET falls and a switch empties the output mirror.
.subckt vintar_sqfloor VDDA VSSA IPR INR IDENF ISQ VQH VQL V1 AP AN PDH

* Q1 and Q2, two units each, with Q2's collector diode as in the core
XQ1a A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ1b A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ2a CF B A VSSA npn13G2 Nx=1 selft=0
XQ2b CF B A VSSA npn13G2 Nx=1 selft=0
XQda IPR IPR CF VSSA npn13G2 Nx=1 selft=0
XQdb INR INR CF VSSA npn13G2 Nx=1 selft=0

* Helpers drive the Q2 and Q3 bases from IPR and from INR, and a V1 unit keeps them on.
* B follows the higher of the two, so that Q2 sinks whichever replica current comes up
* first after a wake-up and CF stays within a VBE or so of B. In operation the two share
* the helper current, and Q2 still carries IPR + INR less the helpers' base currents.
XQf VQH IPR B VSSA npn13G2 Nx=1 selft=0
XQfn VQH INR B VSSA npn13G2 Nx=1 selft=0
XQb B V1 VSSA VSSA npn13G2 Nx=1 selft=0
* Long diode from VQH holds B up while IPR and INR are still absent after a wake-up, where B sat
* at VSSA under VQH. In operation it sees the helpers' VCE, near its threshold, and adds
* a few nA to the helpers' emitters.
XMbq VQH VQH B VSSA sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Q3 carries IDENF from its own sink of the Iden mirror, Q4 gives the floor
XQ3 VQL B IDENF VSSA npn13G2 Nx=1 selft=0
XQ4 SQ IDENF VSSA VSSA npn13G2 Nx=1 selft=0

* cascode on VQL keeps Q4's VCE below one volt
XMk D VQL SQ VSSA sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Mirror into ISQ, its output 1.5 % narrower than the diode, so that the floor stays
* below the main loops' at zero input at slow_cold (0.5 % above them at 1:1)
XMd D D VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo ISQ D VDDA VDDA sg13_hv_pmos w=3.94u l=4u ng=1 as=1.34p ad=1.34p ps=8.56u pd=8.56u

* main-stage sense, two units on each Q1 node of the core: (Ip + In)/16
XQspa SP AP VSSA VSSA npn13G2 Nx=1 selft=0
XQspb SP AP VSSA VSSA npn13G2 Nx=1 selft=0
XQsna SP AN VSSA VSSA npn13G2 Nx=1 selft=0
XQsnb SP AN VSSA VSSA npn13G2 Nx=1 selft=0
* cascode keeps the sense collectors below one volt
XMks PS VQL SP VSSA sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Short 16:1 mirror, whose small gates charge within about 3 us at the 20 nA of a zero
* input. A 32:1 mirror of 8 um length stayed shut for more than 3 us after a collapse.
XMps PS PS VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpo DET PS VDDA VDDA sg13_hv_pmos w=16u l=1u ng=2 as=4.24p ad=3.04p ps=24.56u pd=16.76u

* replica reference: one unit beside Q1 sinks Iq, so that DET falls once Ip + In is below Iq
XQr RC A VSSA VSSA npn13G2 Nx=1 selft=0
* cascode, as for the sense units
XMkr DET VQL RC VSSA sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* small switch pulls D to VDDA while DET is low; long, for little leakage while DET is high
XMsw D DET VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Power-down holds DET low, so that the loop wakes closed. Left floating, DET rose with
* VDDA, and the output let 0.16 fC through when the replica came up, before its own sink
* pulled DET down.
XMpd DET PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Power-down holds the replica's inputs and Q2's collector at VSSA. Left floating, CF and
* INR drifted up on leakage while A sat near VSSA. B is left to the diode from VQH, since
* held at VSSA it put the whole of VQH across the helpers while VQH decayed.
XMpr IPR PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpn INR PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMpc CF PDH VSSA VSSA sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XCpr IPR VSSA cparasitic c=10f
XCnr INR VSSA cparasitic c=10f
XCb B VSSA cparasitic c=10f
XCc IDENF VSSA cparasitic c=10f
XCd D VSSA cparasitic c=10f
XCs PS VSSA cparasitic c=10f
XCdet DET VSSA cparasitic c=10f
.ends vintar_sqfloor

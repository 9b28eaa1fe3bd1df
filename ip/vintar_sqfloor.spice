* VINTAR idle-floor loop

* The replica's idle currents IPR and INR enter through a collector diode each and meet
* on Q2's collector, so that Q1 and Q2 carry 2 Iq.
* With two units on each of Q1 and Q2 and one on each of Q3 and Q4, Q4 carries
* ((IPR + INR)/2)^2/IDENF, and IDENF is half of Iden, so the output is 2 Iq^2/Iden: the
* floor that the main loops add at every input. A pMOS mirror sources it into ISQ.
* An unequal IPR and INR lower the output by (IPR - INR)^2/(4 IDENF) against the
* main loops' (Ip^2 + In^2)/Iden at zero input, so the loop errs towards taking less.
.subckt vintar_sqfloor VDDA VSSA IPR INR IDENF ISQ VQH VQL V1

* Q1 and Q2, two units each, with Q2's collector diode as in the core
XQ1a A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ1b A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ2a CF B A VSSA npn13G2 Nx=1 selft=0
XQ2b CF B A VSSA npn13G2 Nx=1 selft=0
XQda IPR IPR CF VSSA npn13G2 Nx=1 selft=0
XQdb INR INR CF VSSA npn13G2 Nx=1 selft=0

* helper drives the Q2 and Q3 bases from IPR, and a V1 unit keeps it on
XQf VQH IPR B VSSA npn13G2 Nx=1 selft=0
XQb B V1 VSSA VSSA npn13G2 Nx=1 selft=0

* Q3 carries IDENF from its own sink of the Iden mirror, Q4 gives the floor
XQ3 VQL B IDENF VSSA npn13G2 Nx=1 selft=0
XQ4 SQ IDENF VSSA VSSA npn13G2 Nx=1 selft=0

* cascode on VQL keeps Q4's VCE below one volt
XMk D VQL SQ VSSA sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 1:1 mirror sources the floor into ISQ
XMd D D VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo ISQ D VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XCpr IPR VSSA cparasitic c=10f
XCnr INR VSSA cparasitic c=10f
XCb B VSSA cparasitic c=10f
XCc IDENF VSSA cparasitic c=10f
XCd D VSSA cparasitic c=10f
.ends vintar_sqfloor

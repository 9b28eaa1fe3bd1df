* VINTAR squarer/divider leakage and base-current return

* Q4 base-current return for one loop. Qr copies an eighth of the loop's Q4 current at
* Q4's current density, and Qm carries that copy as Qr's cascode, so that Qm's base current
* is Isq/(8 beta). The mirror returns nine times it into node C (C), which replaces the
* base current of the 32 Q4 units and of Qr. Without it Q3 carries Iden + Isq/beta, which
* costs 2 % of law at Isq/Iden = 9 where beta falls to about 360 (hbt wcs at 27 C).
* The follower and the mirror also carry a standing current Ib, sunk from MB, so that they
* follow a 200 ns pulse; nine matched units take 9 Ib back out of node C. NB sets Ib at
* about Iden/170, so that their mismatch is a gain error, not an offset.
.subckt vintar_sqaux_base VDDA VSSA C VQH VQL NB
* four units, a quarter of a Q4 row, at Q4's current density
XQr0 R C VSSA VSSA npn13G2 Nx=1 selft=0
XQr1 R C VSSA VSSA npn13G2 Nx=1 selft=0
XQr2 R C VSSA VSSA npn13G2 Nx=1 selft=0
XQr3 R C VSSA VSSA npn13G2 Nx=1 selft=0
* cascode of Qr at the same density; its collector on VQL keeps both VCE below one volt
XQm0 VQL MB R VSSA npn13G2 Nx=1 selft=0
XQm1 VQL MB R VSSA npn13G2 Nx=1 selft=0
XQm2 VQL MB R VSSA npn13G2 Nx=1 selft=0
XQm3 VQL MB R VSSA npn13G2 Nx=1 selft=0
* Qm's base follower, long and narrow for a VGS near 0.85 V, which puts Qr's collector
* about 0.5 V above VSSA
XMf S VQH MB VSSA sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1:9 mirror of small units: about 70 fF on S, a pole near 5 MHz at Ib
XMd S S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo0 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo1 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo2 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo3 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo4 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo5 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo6 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo7 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMo8 C S VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* standing current Ib from MB, and its nine copies from node C
* Long, so that MB at 1.5 V and node C at 0.3 to 0.85 V change their current by under
* 1 %; at 8 um length the surplus into node C was 2 % of 9 Ib.
XMb MB NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk0 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk1 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk2 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk3 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk4 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk5 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk6 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk7 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMk8 C NB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* wire loads
XCs S VSSA cparasitic c=10f
XCr R VSSA cparasitic c=10f
.ends vintar_sqaux_base

* Every pMOS is one 4u/4u unit that carries the leakage of 8 npn units (0.7 nA at 125 C),
* so that the drain junction leakage of the diode and of each output cancels.
.subckt vintar_sqaux VDDA VSSA ISQ IP IN AP AN LK V1 IDENP IDENN VQH VQL IRB

* cascode holds the replica collectors near 0.25 V, below the npn VCE limit
XMk G V1 LK VSSA sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* input diode, 16 replica units
XMd0 G G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMd1 G G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q4 arrays, 64 units into ISQ
XMs0 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs1 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs2 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs3 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs4 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs5 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs6 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMs7 ISQ G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q2 arrays and collector diodes, 40 units into each input
XMp0 IP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1 IP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp2 IP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp3 IP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp4 IP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn0 IN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn1 IN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2 IN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn3 IN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn4 IN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* Q1 arrays, 32 units into each Q1 node
XMa0 AP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa1 AP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa2 AP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa3 AP G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb0 AN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb1 AN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb2 AN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMb3 AN G VDDA VDDA sg13_hv_pmos w=4u l=4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire load
XCg G VSSA cparasitic c=30f

* diode for the returns' standing current: IRB, a copy of Iden/21 from the averager, over
* eight units, which sets Ib at Iden/168
XMr0 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr1 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr3 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr4 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr5 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr6 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr7 IRB IRB VSSA VSSA sg13_hv_nmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCrb IRB VSSA cparasitic c=20f

* Q4 base-current return, one for each loop
Xbp VDDA VSSA IDENP VQH VQL IRB vintar_sqaux_base
Xbn VDDA VSSA IDENN VQH VQL IRB vintar_sqaux_base

.ends vintar_sqaux

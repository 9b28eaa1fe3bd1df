* VINTAR squarer/divider leakage return

* Every pMOS is one 4u/4u unit that carries the leakage of 8 npn units (0.7 nA at 125 C),
* so that the drain junction leakage of the diode and of each output cancels.
.subckt vintar_sqaux VDDA VSSA ISQ IP IN AP AN LK V1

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

.ends vintar_sqaux

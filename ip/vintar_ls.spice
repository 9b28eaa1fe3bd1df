* VINTAR level shifter
.subckt vintar_ls VDDA VDDD VSSA IN OUT OUTB

* complement on the VDDD side
* hv devices still switch at VDDD = 1.08 V, slow_cold, since only a gate is driven
XPI INB IN VDDD VDDD sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNI INB IN VSSA VSSA sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, wide and short to beat the latch pMOS with only VDDD on the gate
XN1 SB IN VSSA VSSA sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XN2 S INB VSSA VSSA sg13_hv_nmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* cross-coupled load, long and narrow so the input pair wins at slow_cold
XP1 SB S VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2 S SB VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-on default: while VDDA ramps with VDDD still low, S follows VDDA and SB stays at
* VSSA, so the latch wakes with OUT high (PD asserted) before any input can drive it
XCon S VDDA cap_cmim w=8u l=8u
XCoff SB VSSA cap_cmim w=8u l=8u

* output drivers, sized for 50 fF in a few ns
XPO OUT SB VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNO OUT SB VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPOB OUTB S VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNOB OUTB S VSSA VSSA sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XW1 INB VSSA cparasitic c=5f
XW2 S VSSA cparasitic c=5f
XW3 SB VSSA cparasitic c=5f

.ends vintar_ls

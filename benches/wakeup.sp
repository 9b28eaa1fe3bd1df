VINTAR wake-up bench, sequencer acting
.include ip/vintar_top.spice
.options method=gear reltol=1e-4
.param fin=500k arms=0.3 steps=100
.csparam tmax={1/(steps*fin)}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})

* 2 MHz bench clock, reset and the request, at VDDD with 10 ns edges
Vclk clk 0 pulse(0 {vddd} 0 10n 10n 240n 500n)
Vrst rst_n 0 pwl(0 0 0.5u 0 0.51u {vddd})
Ven en 0 pwl(0 0 2u 0 2.01u {vddd})

* sequencer in Icarus through bridges at VDDD levels
* one threshold for both levels: an unknown band between them reads as an extra clock edge
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/vintar_seq_wake"]
Aadc [clk rst_n en] [dclk drst den] to_logic
Aseq [dclk drst den] [dpd dfast dready] sequencer
Adac [dpd dfast dready] [pd_drv fast_drv ready] to_analog

* Four instances, each with its own 300 mV rms input on the common mode through 50 ohm.
* Their inputs start an eighth of the input period apart, so the one release of FAST meets
* the fast-settle ripple at four phases.
.subckt wake_phase vdda vddd cmi pd_drv fast_drv vout td=0
Rcm cmi vcm 50
Vin vin_src cmi sin(0 {arms*sqrt(2)} {fin} {td})
Rin vin_src vin 50
Rpd pd_drv pd 1k
Rfast fast_drv fast 1k
Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u
.ends wake_phase
Xp0 vdda vddd cmi pd_drv fast_drv vout0 wake_phase td=0
Xp1 vdda vddd cmi pd_drv fast_drv vout1 wake_phase td={0.125/fin}
Xp2 vdda vddd cmi pd_drv fast_drv vout2 wake_phase td={0.25/fin}
Xp3 vdda vddd cmi pd_drv fast_drv vout3 wake_phase td={0.375/fin}

.control
save ready en xp0.pd vout0 vout1 vout2 vout3
tran $&tmax 80u 0 $&tmax
wrdata wake.txt v(ready) v(en) v(xp0.pd) v(vout0) v(vout1) v(vout2) v(vout3)
.endc
.end

VINTAR wake-up bench, sequencer acting
.include ip/vintar_top.spice
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu
.param fin=500k arms=0.3
* the largest step is the logic's time precision of 10 ns
.param steps=200
.csparam tmax={1/(steps*fin)}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})

* Reset, then four requests at VDDD with 10 ns edges; the 2 MHz clock runs inside the logic.
* Each request wakes the macro from power-down, holds for 60 us, so that the
* output has settled when its final value is read, and drops it again for 4 us.
.param cycle=64u hold=60u
* the input's phase steps in the middle of each 4 us power-down
.param tphase={hold+4u}
.csparam tstop={2u+4*cycle}
Vrst rst_n 0 pwl(0 0 0.5u 0 0.51u {vddd})
Ven en 0 pwl(0 0 2u 0 2.01u {vddd} {2u+hold} {vddd} {2.01u+hold} 0
+ {2u+cycle} 0 {2.01u+cycle} {vddd} {2u+cycle+hold} {vddd} {2.01u+cycle+hold} 0
+ {2u+2*cycle} 0 {2.01u+2*cycle} {vddd} {2u+2*cycle+hold} {vddd} {2.01u+2*cycle+hold} 0
+ {2u+3*cycle} 0 {2.01u+3*cycle} {vddd} {2u+3*cycle+hold} {vddd} {2.01u+3*cycle+hold} 0)

* sequencer in Icarus through bridges at VDDD levels
* one threshold for both levels, so that no input passes through an unknown state
.model to_logic adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd})
.model to_analog dac_bridge(out_low=0 out_high={vddd} t_rise=10n t_fall=10n)
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/vintar_seq_wake"]
Aadc [rst_n en] [drst den] to_logic
Aseq [drst den] [dpd dfast dready] sequencer
Adac [dpd dfast dready] [pd_drv fast_drv ready] to_analog
Rpd pd_drv pd 1k
Rfast fast_drv fast 1k

* 300 mV rms at 500 kHz on the bench common mode, each through 50 ohm. The input's phase
* steps by an eighth of its period in the power-down before each request, so that the
* release of FAST, which falls on a clock edge, meets the fast-settle ripple at four phases.
* The step time is a parameter of its own: written as a sum inside the B-source's
* expression, it was read as time - hold + 4 us, and the phase stepped 8 us early, inside
* the last reading window.
Rcm cmi vcm 50
Bin vin_src cmi v = {arms*sqrt(2)}*sin({2*pi*fin}*(time - {0.125/fin}*(floor((time - {tphase})/{cycle}) + 1)))
Rin vin_src vin 50

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save ready en pd vout
tran $&tmax $&tstop 0 $&tmax
wrdata wake.txt v(ready) v(en) v(pd) v(vout)
.endc
.end

VINTAR waveform bench
* default solver: under KLU the operating point of the second transient failed at slow_cold
.options method=gear reltol=1e-4
* Every source is zero at time zero, so each transient starts from all nodes at zero (uic)
* instead of an operating point, which failed at slow_cold for one shape or another as the
* conveyor changed. 10 Tohm from every node to ground carries the triangle at tt through
* the bias start-up, where it stopped at a step of 1e-20 s without it.
.options rshunt=1e13
.include benches/frame.inc
.include benches/stimulus.inc
* maximum step of 1/200 of the period, as in the sine bench at 500 kHz: at 1/100 the square
* wave's figure moved by 0.03 % against 1/200 (tt)
.param fin=500k per={1/fin} edge=10n steps=200
.param rmsw={shape == 1 ? rms_1 : shape == 2 ? rms_2 : shape == 3 ? rms_3 : rms_4}

* One instance reads the shape (son = 1), then the sine of equal rms (son = 0). FAST is
* released at 32 us for both (benches/frame.inc), and at every corner the readings end
* 36 us after it, the crest-factor-3 shapes' 64 us. At 500 mV rms and slow_cold the join
* of C_avg still dips the sine's reading by about 0.2 %, lowest 26 us after the release.
* The crest-factor-3 shapes leave fast-settle about 0.2 % high and relax with tau/2; at
* 34 us it still moved by 0.08 % between its windows (fast_hot).
.param son=1
.param tsine={shape >= 3 ? 20e-6 : 24e-6} tshape={shape >= 3 ? 52e-6 : 24e-6}
.param twin={ceil(5e-6*fin - 1e-9)/fin}
.csparam fin={fin}
.csparam tsine={tsine}
.csparam tshape={tshape}
.csparam twin={twin}
.csparam tmax={1/(steps*fin)}

* the waveform, levels from vintar.stimulus, in series with the sine, through the frame's
* 50 ohm
* Start the input on VCM with the supplies, so that VIN is zero at time zero as well.
.param vstart={shape == 1 ? -sq_amp : shape == 2 ? -tri_amp : shape == 3 ? cr_low : crb_base}
Vst st_src cmi pwl(0 {-son*vstart} 1u 0)
.if (shape == 1)
Vsh sh_src st_src pulse({-son*sq_amp} {son*sq_amp} 0 {edge} {edge} {per/2-edge} {per})
.elseif (shape == 2)
Vsh sh_src st_src pulse({-son*tri_amp} {son*tri_amp} 0 {per/2} {per/2} 1p {per})
.elseif (shape == 3)
Vsh sh_src st_src pulse({son*cr_low} {son*cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
.else
Vsh sh_src st_src pulse({son*crb_base} {son*crb_pulse} 0 {edge} {edge} {0.1*per-edge} {per})
.endif
Vsn vin_src sh_src sin(0 {(1-son)*rmsw*sqrt(2)} {fin})

.control
save vout
let tstop = trel + tshape + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax uic
wrdata vout_shape.txt v(vout)
alterparam son=0
reset
save vout
let tstop = trel + tsine + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax uic
wrdata vout_sine.txt v(vout)
.endc
.end

VINTAR waveform bench
.include ip/vintar_top.spice
.include benches/stimulus.inc
.options method=gear reltol=1e-4
.param fin=500k per={1/fin} edge=10n steps=100
.param rmsw={shape == 1 ? rms_1 : shape == 2 ? rms_2 : rms_3}

* One instance reads the shape (son = 1), then the sine of equal rms (son = 0). FAST is
* released at 28 us for both. The crest-factor-3 pulses ride a large ripple in fast-settle,
* and its reading leaves the fast-settle mode about 4 % high, to settle with tau/2 (30 us)
* after the release, so that shape is read 110 us after it; the others, and the sine, 48 us
* after.
.param son=1
.param trel=28u tsine=48u tshape={shape == 3 ? 110e-6 : 48e-6}
.param twin={ceil(5e-6*fin - 1e-9)/fin}
.csparam fin={fin}
.csparam trel={trel}
.csparam tsine={tsine}
.csparam tshape={tshape}
.csparam twin={twin}
.csparam tmax={1/(steps*fin)}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* common mode through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50

* the waveform, levels from vintar.stimulus, in series with the sine, through 50 ohm
.if (shape == 1)
Vsh sh_src cmi pulse({-son*sq_amp} {son*sq_amp} 0 {edge} {edge} {per/2-edge} {per})
.elseif (shape == 2)
Vsh sh_src cmi pulse({-son*tri_amp} {son*tri_amp} 0 {per/2} {per/2} 1p {per})
.else
Vsh sh_src cmi pulse({son*cr_low} {son*cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
.endif
Vsn sn_src sh_src sin(0 {(1-son)*rmsw*sqrt(2)} {fin})
Rin sn_src vin 50

* logic pins through 1 kohm with 10 ns edges
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} {trel} {vddd} {trel+10n} 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save vout
let tstop = trel + tshape + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax
wrdata vout_shape.txt v(vout)
alterparam son=0
reset
save vout
let tstop = trel + tsine + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax
wrdata vout_sine.txt v(vout)
.endc
.end

VINTAR waveform bench
.include ip/vintar_top.spice
.include benches/stimulus.inc
.options method=gear reltol=1e-4
.param fin=500k per={1/fin} edge=10n
.param rmsw={shape == 1 ? rms_1 : shape == 2 ? rms_2 : rms_3}
.param relw={shape == 1 ? rel_1 : shape == 2 ? rel_2 : rel_3}

* Each FAST is released near 30 us where that input's fast-settle ripple crosses its mean,
* so that no ripple is frozen on C_avg; then both readings settle for 10 us.
.param trel={(ceil(30e-6*fin) + relw)/fin}
.param trelsn={(ceil(30e-6*fin) + 0.5)/fin}
.csparam trel={max(trel, trelsn)}
.csparam fin={fin}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* common mode through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50

* the waveform, levels from vintar.stimulus, through 50 ohm
.if (shape == 1)
Vsh sh_src cmi pulse({-sq_amp} {sq_amp} 0 {edge} {edge} {per/2-edge} {per})
.elseif (shape == 2)
Vsh sh_src cmi pulse({-tri_amp} {tri_amp} 0 {per/2} {per/2} 1p {per})
.else
Vsh sh_src cmi pulse({cr_low} {cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
.endif
Rsh sh_src vin_sh 50

* a sine of the same true rms, through 50 ohm
Vsn sn_src cmi sin(0 {rmsw*sqrt(2)} {fin})
Rsn sn_src vin_sn 50

* logic pins through 1 kohm with 10 ns edges
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} {trel} {vddd} {trel+10n} 0)
Rfast fast_src fast 1k
Vfastsn fastsn_src 0 pwl(0 0 1u {vddd} {trelsn} {vddd} {trelsn+10n} 0)
Rfastsn fastsn_src fastsn 1k

Xshape vdda 0 vddd vin_sh vcm vout_sh pd fast vintar_top
XCsh vout_sh 0 cap_cmim w=57.7u l=57.7u
Xsine vdda 0 vddd vin_sn vcm vout_sn pd fastsn vintar_top
XCsn vout_sn 0 cap_cmim w=57.7u l=57.7u

.control
save vout_sh vout_sn
let tstop = trel + 20e-6
let tstart = trel + 10e-6
let tmax = 1 / (200 * fin)
tran $&tmax $&tstop $&tstart $&tmax
wrdata vout_shape.txt v(vout_sh)
wrdata vout_sine.txt v(vout_sn)
.endc
.end

VINTAR release of fast-settle at a chosen input phase
.include ip/vintar_top.spice
.options method=gear reltol=1e-4
.csparam fin={fin}

* FAST falls near 30 us, at an input zero crossing plus a share of the period
.param trel={ceil(30e-6*2*fin)/(2*fin) + phase/fin}
.csparam trel={trel}
.csparam tlong={tlong}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* input on the bench common mode, each through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vin vin_src cmi sin(0 {arms*sqrt(2)} {fin})
Rin vin_src vin 50

* logic pins through 1 kohm with 10 ns edges; PD is released at 2 us
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} {trel} {vddd} {trel+10n} 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save vout xdut.xavg.vavg xdut.xavg.vhold xdut.xavg.gj
let tstop = trel + tlong
let tmax = 1 / (200 * fin)
tran $&tmax $&tstop 0 $&tmax
wrdata release.txt v(vout) v(xdut.xavg.vavg) v(xdut.xavg.vhold) v(xdut.xavg.gj)
.endc
.end

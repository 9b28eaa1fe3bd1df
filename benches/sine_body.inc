* VINTAR sine bench, body shared by the decks that set its step
.include ip/vintar_top.spice
.options method=gear reltol=1e-4
.csparam fin={fin}

* FAST is released at 28 us whatever the input's phase. Fast-settle leaves the reading
* high by a share that grows with the ripple on VAVG, about 0.4 % at 500 kHz and less at
* 2 MHz, which settles with tau/2 (30 us) after the release. After 48 us below 1 MHz, and
* 24 us above, the post script reads
* the last of two windows of whole periods, each at least 5 us long
.param trel=28u tset={fin > 1e6 ? 24e-6 : 48e-6}
.param twin={ceil(5e-6*fin - 1e-9)/fin}
.csparam trel={trel}
.csparam tset={tset}
.csparam twin={twin}
.param tmax={1/(steps*fin)}
.csparam tmax={tmax}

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

* ADC sampling capacitor
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save vout
let tstop = trel + tset + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax
wrdata vout.txt v(vout)
.endc


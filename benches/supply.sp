VINTAR supply current bench
.include ip/vintar_top.spice
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu
.param fin=500k arms=0.5

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* 500 mV rms sine on the bench common mode, each through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vin vin_src cmi sin(0 {arms*sqrt(2)} {fin})
Rin vin_src vin 50

* PD released at 2 us and asserted again at 21 us; FAST held for the first 12 us
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0 21u 0 21.01u {vddd})
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} 12u {vddd} 12.01u 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
tran 5n 30u 0 5n
meas tran ia_act avg i(Vdda) from=16u to=20u
meas tran id_act avg i(Vddd) from=16u to=20u
meas tran ia_pd avg i(Vdda) from=28u to=30u
meas tran id_pd avg i(Vddd) from=28u to=30u
let idd_active_ua = -1e6 * (ia_act + id_act)
let idd_pd_ua = -1e6 * (ia_pd + id_pd)
echo "idd_active_ua = $&idd_active_ua"
echo "idd_pd_ua = $&idd_pd_ua"
.endc
.end

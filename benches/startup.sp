VINTAR reference start-up bench
.include ip/vintar_ref.spice
.include ip/vintar_top.spice
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu

* each output ends in a diode-connected nMOS, as in the blocks it feeds
.subckt refload P VSSA
XN P P VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends refload

* supply ramp from 0 to vdd in 10 us, power-down released throughout
Vramp vddr 0 pwl(0 0 10u {vdd})
Vpdr pdr 0 0
Xramp vddr 0 pdr vddr r1 r2 r3 r4 r5 vintar_ref
Vmr r1 r1m 0
Xlr1 r1m 0 refload
Xlr2 r2 0 refload
Xlr3 r3 0 refload
Xlr4 r4 0 refload
Xlr5 r5 0 refload

* power-down released at 2 us with 10 ns edges
Vpdd vddp 0 {vdd}
Vpdh pdh 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vpdhb pdhb 0 pwl(0 0 2u 0 2.01u {vdd})
Xpd vddp 0 pdh pdhb p1 p2 p3 p4 p5 vintar_ref
Vmp p1 p1m 0
Xlp1 p1m 0 refload
Xlp2 p2 0 refload
Xlp3 p3 0 refload
Xlp4 p4 0 refload
Xlp5 p5 0 refload

* Whole macro held in power-down: VDDA ramps in 10 us while VDDD, and with it PD, stays
* low until 12 us, under a 500 mV rms input. VOUT must stay clamped throughout.
Vmacro vdda 0 pwl(0 0 10u {vdd})
Vmacrod vddd 0 pwl(0 0 12u 0 13u {vddd})
Vcm vcm 0 pwl(0 0 10u {vdd/2})
Vin vin_src vcm sin(0 0.707 500k)
Rin vin_src vin 50
Rpd vddd pd 1k
Rfast vddd fast 1k
Xmacro vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save i(Vmr) i(Vmp) vout
tran 5n 30u
wrdata clamp.txt v(vout)
let iramp = i(Vmr)
let ipd = i(Vmp)
let framp = iramp[length(iramp)-1]
let fpd = ipd[length(ipd)-1]
let eramp = abs(iramp/framp - 1)
let epd = abs(ipd/fpd - 1)
meas tran tramp when eramp=0.05 cross=last
meas tran tpd when epd=0.05 cross=last
let t_ramp_us = tramp*1e6
let t_pd_us = (tpd-2u)*1e6
echo "t_start_us = $&t_ramp_us"
echo "t_start_us = $&t_pd_us"
.endc
.end

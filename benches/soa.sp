VINTAR npn collector-emitter voltage bench
.include ip/vintar_top.spice
.options method=gear reltol=1e-4
.param fin=500k

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* full-scale peak of 1.0 V at 500 kHz on the bench common mode, each through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vin vin_src cmi sin(0 1.0 {fin})
Rin vin_src vin 50

* wake at 2 us, FAST until 20 us, power-down again at 36 us
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0 36u 0 36.01u {vddd})
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} 20u {vddd} 20.01u 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

* one line for each collector and emitter pair of the core's npn13G2 devices
.control
save xdut.ibsq xdut.idenn xdut.idenp xdut.in xdut.ip xdut.isq xdut.xsq.an xdut.xsq.ap xdut.xsq.bn xdut.xsq.bp xdut.xsq.cn xdut.xsq.cp xdut.xsq.mn xdut.xsq.mp xdut.xsq.v1 xdut.xsq.vc2
tran 5n 40u 0 5n
meas tran q1p max v(xdut.xsq.ap,0)
meas tran q1n max v(xdut.xsq.an,0)
meas tran q2p max v(xdut.ip,xdut.xsq.ap)
meas tran q2n max v(xdut.in,xdut.xsq.an)
meas tran q3p max v(xdut.idenp,xdut.xsq.cp)
meas tran q3n max v(xdut.idenn,xdut.xsq.cn)
meas tran q4 max v(xdut.isq,0)
meas tran qd3 max v(xdut.ibsq,xdut.xsq.vc2)
meas tran qd2 max v(xdut.xsq.vc2,xdut.xsq.v1)
meas tran qd1 max v(xdut.xsq.v1,0)
meas tran qfp max v(xdut.ibsq,xdut.xsq.bp)
meas tran qfn max v(xdut.ibsq,xdut.xsq.bn)
meas tran qbp max v(xdut.xsq.bp,0)
meas tran qbn max v(xdut.xsq.bn,0)
meas tran qkp max v(xdut.xsq.vc2,xdut.xsq.mp)
meas tran qkn max v(xdut.xsq.vc2,xdut.xsq.mn)
meas tran qmp max v(xdut.xsq.mp,0)
meas tran qmn max v(xdut.xsq.mn,0)
meas tran qsp max v(xdut.xsq.cp,0)
meas tran qsn max v(xdut.xsq.cn,0)
echo "vce_max_v = $&q1p"
echo "vce_max_v = $&q1n"
echo "vce_max_v = $&q2p"
echo "vce_max_v = $&q2n"
echo "vce_max_v = $&q3p"
echo "vce_max_v = $&q3n"
echo "vce_max_v = $&q4"
echo "vce_max_v = $&qd3"
echo "vce_max_v = $&qd2"
echo "vce_max_v = $&qd1"
echo "vce_max_v = $&qfp"
echo "vce_max_v = $&qfn"
echo "vce_max_v = $&qbp"
echo "vce_max_v = $&qbn"
echo "vce_max_v = $&qkp"
echo "vce_max_v = $&qkn"
echo "vce_max_v = $&qmp"
echo "vce_max_v = $&qmn"
echo "vce_max_v = $&qsp"
echo "vce_max_v = $&qsn"
.endc
.end

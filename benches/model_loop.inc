* VINTAR model bench: whole loop at DC inputs, then steps of the averager
* Included by the model bench after the corner's header and netlist. The input steps
* through DC levels in fast-settle, lowest first, so that each level settles from below
* (tau_fast/2 is about 2.5 us); each sign is held after its level for the class-AB pair.
* Then a fast-settle step from 0.5 V to 0.2 V at 195 us, the release of FAST at 215 us,
* and a normal-mode step from 0.2 V to 0.3 V at 245 us.
.include ip/vintar_top.spice
.options klu

Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Rin vin_src vin 50

Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} 215u {vddd} 215.01u 0)
Rfast fast_src fast 1k

* DC levels through the bench's 50 ohm, 100 ns edges
Vin vin_src cmi pwl(0 0.02 40u 0.02 40.1u -0.02 60u -0.02 60.1u 0.05 85u 0.05 85.1u -0.05
+ 105u -0.05 105.1u 0.2 130u 0.2 130.1u -0.2 150u -0.2 150.1u 0.5 175u 0.5 175.1u -0.5
+ 195u -0.5 195.1u 0.2 245u 0.2 245.1u 0.3)

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
save v(xdut.xavg.vavg) v(vout) v(xdut.xavg.gj)
tran 100n 345u 0 100n
wrdata loop.txt v(xdut.xavg.vavg) v(vout) v(xdut.xavg.gj)
.endc

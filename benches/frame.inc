* VINTAR bench frame, shared by the sine and waveform benches: supplies, common mode,
* logic pins, the macro and its ADC load. The including deck drives node vin_src against
* cmi and sets tset, the wait from the release of FAST to its reading windows.
.include ip/vintar_top.spice

* FAST is released at 32 us in every bench, whatever the input's shape or phase: 30 us
* after PD, the sequencer's 60-cycle hold at the 2 MHz bench clock. With a conveyor that
* delivers both halves from its first microsecond, VAVG overshoots to about 1.3 V at
* slow_cold while Iden is still small, and a release 26 us after PD froze VHOLD 0.5 %
* low, so that the slow_cold readings still moved at their windows.
.param trel=32u
.csparam trel={trel}

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* input on the bench common mode, each through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Rin vin_src vin 50

* logic pins through 1 kohm with 10 ns edges; PD is released at 2 us
Vpd pd_src 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} {trel} {vddd} {trel+10n} 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top

* ADC sampling capacitor
XCload vout 0 cap_cmim w=57.7u l=57.7u

* VINTAR model bench: the conveyor's response through the core
* Included by the model bench after the corner's header and netlist. The conveyor drives
* the squarer/divider core and its leakage return as in the macro; the divisor is held at
* 8 uA a loop (200 mV rms), the rails are fed as the averager feeds them, and ISQ sits on
* a 0.9 V source, whose current is the squared output. A DC input of +/-0.1 V (4 uA into
* one loop) sets the operating point, and the AC input is referred to it.
* The conveyor's idle current is far below 1 nA at slow_cold; a 10 Tohm shunt on every
* node lets the operating point converge there.
.options rshunt=1e13

Vdda vdda 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 50
Vin vin_src vcm_src dc 0.1 ac 1
Rin vin_src vin 50
Ibvi vdda ib 2u
Xvi vdda 0 vin vcm ib 0 ip in ipr inr vintar_vi
* the replica's idle outputs carry no signal
Vipr ipr 0 1.5
Vinr inr 0 1.5

Iqh vdda vqh 6u
Bql vql 0 v = v(vqh)*2/3
Idp idp 0 8u
Idn idn 0 8u
Vsq sq 0 0.9
Iirb vdda irb {8u/21}
Xsq 0 ip in idp idn sq vqh vql ap an lk v1 vintar_sqdiv
Xaux vdda 0 sq ip in ap an lk v1 idp idn vqh vql irb vintar_sqaux

.control
foreach level 0.1 -0.1
  alter Vin dc = $level
  ac dec 20 10k 1G
  let isq = mag(i(Vsq))
  let gain = isq / isq[0]
  meas ac f3db when gain=0.70711 fall=1
  echo "core_f3db_hz = $&f3db"
  destroy all
end
.endc

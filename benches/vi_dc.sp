VINTAR conveyor idle current, product law and floor residual at DC
.include ip/vintar_ref.spice
.include ip/vintar_vi.spice
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice
.include ip/vintar_sqfloor.spice
.options method=gear reltol=1e-4
* The conveyor's idle side is far below 1 nA at the input's peaks; a 10 Tohm shunt on
* every node lets the operating points converge there.
.options rshunt=1e13

* supply and the conveyor's bias from the reference, released
Vdda vdda 0 {vdd}
Vpdh pdh 0 0
Vpdhb pdhb 0 {vdd}
Xref vdda 0 pdh pdhb ib r2 r3 r4 r5 vintar_ref
XMl2 r2 r2 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl3 r3 r3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4 r4 r4 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl5 r5 r5 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Input: the DC values of a sine at 32 phases, the phase index swept as a voltage on
* node k; amp is the peak and 0 gives zero input.
Vcm vcm 0 {vdd/2}
Vk k 0 0
Vamp amp 0 0
Bin vin vcm v = v(amp)*sin(2*pi*(v(k) + 0.5)/32)
Xvi vdda 0 vin vcm ib 0 ipv inv ipr inr vintar_vi
Vmp ipv ip 0
Vmn inv in 0

* core and leakage return, rails as the averager builds them, Iden held by sinks and
* ISQ on the averager's cascode level
Iqh vdda vqh 6u
Bql vql 0 v = v(vqh)*2/3
Idp idp 0 1u
Idn idn 0 1u
Vsq sq 0 0.9
Xsq 0 ip in idp idn sq vqh vql ap an lk v1 vintar_sqdiv
Iirb vdda irb {0.5u/21}
Xaux vdda 0 sq ip in ap an lk v1 idp idn vqh vql irb vintar_sqaux

* floor loop on the replica outputs, with the IDENF sink's share of Iden: two fingers of
* 16.5 um against the four of 16 um of each Iden sink
Idf idf 0 {0.5u*33/32}
Xfloor vdda 0 ipr inr idf sq vqh vql v1 ap an pdh vintar_sqfloor

.control
* idle current at zero input
op
let iq_na = 1e9 * sqrt(i(Vmp) * i(Vmn))
echo "iq_na = $&iq_na"
echo "idle ip=$&i(Vmp) in=$&i(Vmn) ib=$&i(Vdda)"
destroy all

* Product law over a 25 mV rms sine, and the floor residual at zero input with Iden
* held at the sine's rms input current (the reading's mean square is Iden itself).
* The last line of each level is the whole DC error over the sine's phases, for the record.
foreach level 0.025 0.2
  let iden = $level / 25e3
  let peak = $level * sqrt(2)
  reset
  alter Idp dc = $&iden
  alter Idn dc = $&iden
  let idf = iden * 33 / 64
  alter Idf dc = $&idf
  let irb = iden / 21
  alter Iirb dc = $&irb
  alter Vamp dc = 0
  op
  let residual = 50 * (-i(Vsq)) / iden
  let zero_prod = i(Vmp) * i(Vmn)
  set zprod = "$&zero_prod"
  if $level < 0.1
    echo "floor_res_25mv_pct = $&residual"
  else
    echo "floor_res_200mv_pct = $&residual"
  end
  echo "floor level=$level isq_net=$&i(Vsq)"
  alter Vamp dc = $&peak
  dc Vk 0 31 1
  let prod = i(Vmp) * i(Vmn)
  let law = 100 * (mean(prod) / $zprod - 1)
  if $level < 0.1
    echo "prodlaw_err_pct = $&law"
  else
    echo "law level=$level prodlaw_err_pct_200mv=$&law"
  end
  let isq = -i(Vsq)
  let iin = i(Vmp) - i(Vmn)
  let msq = mean(iin * iin) / iden
  let sine_res = 50 * (mean(isq) / msq - 1)
  echo "sine level=$level msq=$&msq sine_res_pct=$&sine_res"
  destroy all
end
.endc
.end

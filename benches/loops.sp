VINTAR loop stability bench
.include ip/vintar_top.spice
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice
.include ip/vintar_sqfloor.spice
.options method=gear reltol=1e-4
* The conveyor's idle current is far below 1 nA at slow_cold; a 10 Tohm shunt on every
* node lets the operating point converge there.
.options rshunt=1e13

* supply
Vdda vdda 0 {vdd}

* ---- V-to-I conveyor with the squarer's input load: loop broken at its sensing gate XS ----
Vvicm vi_cms 0 {vdd/2}
Rvicm vi_cms vi_vcm 50
Vviofs vi_ins vi_cms 0
Rviin vi_ins vi_vin 50
Ibvi vdda vi_ib 2u
Xvi vdda 0 vi_vin vi_vcm vi_ib 0 vi_ip vi_in vi_ipr vi_inr vi_x vi_xs vintar_vi_core
Lvi vi_x vi_xs 1T
Cvi vi_xs vi_inj 1T
Vviinj vi_inj 0 dc 0 ac 1

* The squarer/divider core itself, with its leakage return, loads both outputs, and the
* floor loop the replica's. Its rails and divisor are fed as the averager feeds them: 6 uA
* into VQH, VQL two VBE of the three, Iden of 8 uA (200 mV rms) sunk from each loop and
* ISQ held near 0.9 V by the averager's cascode.
Iviqh vdda vi_vqh 6u
Bvivql vi_vql 0 v = v(vi_vqh)*2/3
Ividp vi_idp 0 8u
Ividn vi_idn 0 8u
Vvisq vi_sq 0 0.9
Ividr vdda vi_irb {8u/21}
Xvisq 0 vi_ip vi_in vi_idp vi_idn vi_sq vi_vqh vi_vql vi_ap vi_an vi_lk vi_v1 vintar_sqdiv
Xviaux vdda 0 vi_sq vi_ip vi_in vi_ap vi_an vi_lk vi_v1 vi_idp vi_idn vi_vqh vi_vql vi_irb vintar_sqaux
* the floor loop takes the replica outputs, with its half sink of the same Iden
Ividf vi_idf 0 4u
Xvifl vdda 0 vi_ipr vi_inr vi_idf vi_sq vi_vqh vi_vql vi_v1 vi_ap vi_an 0 vintar_sqfloor

* ---- averager conveyor: loop broken at its feedback gate FBS ----
Vavg avg_in 0 0.4
Ibavg avg_vbp 0 2u
XMavgb avg_vbp avg_vbp vdda vdda sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Icavg avg_vcasp 0 1u
XMavgc avg_vcasp avg_vcasp vdda vdda sg13_hv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vavgp avg_idp 0 0.5
Vavgn avg_idn 0 0.5
Vavgr avg_irb 0 0.8
Vavgf avg_idf 0 0.5
Xavgc vdda 0 avg_in avg_fbs avg_fb avg_vbp avg_vcasp 0 vdda avg_idp avg_idn avg_irb avg_idf vintar_avg_conv
Lavg avg_fb avg_fbs 1T
Cavg avg_fbs avg_inj 1T
Vavginj avg_inj 0 dc 0 ac 1

* ---- output buffer with the 5 pF ADC load: loop broken at its inverting gate ----
Vbuf buf_src 0 0.4
XRbf00 buf_src buf_f1 0 rppd w=1u l=23.8u b=0
XRbf01 buf_f1 buf_f2 0 rppd w=1u l=23.8u b=0
XRbf02 buf_f2 buf_f3 0 rppd w=1u l=23.8u b=0
XRbf03 buf_f3 buf_f4 0 rppd w=1u l=23.8u b=0
XRbf04 buf_f4 buf_f5 0 rppd w=1u l=23.8u b=0
XRbf05 buf_f5 buf_f6 0 rppd w=1u l=23.8u b=0
XRbf06 buf_f6 buf_f7 0 rppd w=1u l=23.8u b=0
XRbf07 buf_f7 buf_f8 0 rppd w=1u l=23.8u b=0
XRbf08 buf_f8 buf_f9 0 rppd w=1u l=23.8u b=0
XRbf09 buf_f9 buf_f10 0 rppd w=1u l=23.8u b=0
XRbf10 buf_f10 buf_f11 0 rppd w=1u l=23.8u b=0
XRbf11 buf_f11 buf_f12 0 rppd w=1u l=23.8u b=0
XRbf12 buf_f12 buf_f13 0 rppd w=1u l=23.8u b=0
XRbf13 buf_f13 buf_f14 0 rppd w=1u l=23.8u b=0
XRbf14 buf_f14 buf_f15 0 rppd w=1u l=23.8u b=0
XRbf15 buf_f15 buf_f16 0 rppd w=1u l=23.8u b=0
XRbf16 buf_f16 buf_f17 0 rppd w=1u l=23.8u b=0
XRbf17 buf_f17 buf_f18 0 rppd w=1u l=23.8u b=0
XRbf18 buf_f18 buf_f19 0 rppd w=1u l=23.8u b=0
XRbf19 buf_f19 buf_f20 0 rppd w=1u l=23.8u b=0
XRbf20 buf_f20 buf_f21 0 rppd w=1u l=23.8u b=0
XRbf21 buf_f21 buf_f22 0 rppd w=1u l=23.8u b=0
XRbf22 buf_f22 buf_f23 0 rppd w=1u l=23.8u b=0
XRbf23 buf_f23 buf_f24 0 rppd w=1u l=23.8u b=0
XRbf24 buf_f24 buf_f25 0 rppd w=1u l=23.8u b=0
XRbf25 buf_f25 buf_filt 0 rppd w=1u l=23.8u b=0
XCbf buf_filt 0 cap_cmim w=89.4u l=89.4u
Ibbuf vdda buf_ib 2u
Xbuf vdda 0 buf_filt buf_fb buf_ib 0 buf_out vintar_buf_amp
XCbl buf_out 0 cap_cmim w=57.7u l=57.7u
Lbuf buf_out buf_fb 1T
Cbuf buf_fb buf_inj 1T
Vbufinj buf_inj 0 dc 0 ac 1

.control
* conveyor at 0, +/-3 uA and +/-40 uA of input current
foreach vo 0 0.075 -0.075 1.0 -1.0
  alter Vviofs dc = $vo
  ac dec 40 10k 3G
  let lg = -v(vi_x)/v(vi_xs)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0 cross=1
  meas ac phase find lgph at=ugf
  let pm = 180 + phase
  echo "pm_vi_deg = $&pm"
  destroy all
end

* averager conveyor at 1, 8 and 20 uA of Iden; FAST does not enter this loop
foreach level 0.05 0.4 1.0
  alter Vavg dc = $level
  ac dec 40 1k 10G
  let lg = -v(avg_fb)/v(avg_fbs)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0 fall=1
  meas ac phase find lgph at=ugf
  let pm = 180 + phase
  echo "pm_avg_deg = $&pm"
  destroy all
end

* output buffer at 20 mV, 0.4 V and 1.0 V
foreach level 0.02 0.4 1.0
  alter Vbuf dc = $level
  ac dec 40 1k 10G
  let lg = -v(buf_out)/v(buf_fb)
  let lgdb = db(lg)
  let lgph = 180/pi*cph(lg)
  meas ac ugf when lgdb=0 fall=1
  meas ac phase find lgph at=ugf
  let pm = 180 + phase
  echo "pm_buf_deg = $&pm"
  destroy all
end
.endc
.end

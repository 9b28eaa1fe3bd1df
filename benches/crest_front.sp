VINTAR conveyor and core on ideal averager neighbours
.options method=gear reltol=1e-4
.include ip/vintar_ref.spice
.include ip/vintar_vi.spice
.include build/extracted/vintar_sqdiv_selft0.spice
.include ip/vintar_sqaux.spice
.include benches/stimulus.inc
.param fin=500k per={1/fin} edge=10n iden=10u
.csparam iden={iden}
.csparam cr_high={cr_high}
.csparam cr_low={cr_low}
.csparam crb_pulse={crb_pulse}
.csparam crb_base={crb_base}

* supplies ramp up in 1 us; PD released at 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpdh pdh 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vpdhb pdhb 0 pwl(0 0 1u 0 1.01u {vdd})

* inputs on VDDA/2 through 50 ohm: crest-factor-3 pulses above VCM, the same train
* below VCM, and a sine of equal rms
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vcr w3 vcm_src pulse({cr_low} {cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
Rin3 w3 vin3 50
Vcb w4 vcm_src pulse({crb_base} {crb_pulse} 0 {edge} {edge} {0.1*per-edge} {per})
Rin4 w4 vin4 50
Vsn w1 vcm_src sin(0 {rms_3*sqrt(2)} {fin})
Rin1 w1 vin1 50

* R_in alone, four units, for its value at the corner
Vr rt 0 1
XR0 rt r1 0 rppd w=1u l=23.8u b=0
XR1 r1 r2 0 rppd w=1u l=23.8u b=0
XR2 r2 r3 0 rppd w=1u l=23.8u b=0
XR3 r3 0 0 rppd w=1u l=23.8u b=0

* reference, conveyor, core and returns; Iden held at the rms of the input, ideal rails
.subckt front_chain vdd vin vcm pdh pdhb
Xref vdd 0 pdh pdhb ibvi ibavg ibbuf ibsa ibsb vintar_ref
Xvi vdd 0 vin vcm ibvi pdh ipv inv ipr inr vintar_vi
* the replica's idle outputs carry no signal
Vipr ipr 0 1.5
Vinr inr 0 1.5
Vip ipv ip 0
Vin inv in 0
Iqh vdd vqh 6u
Bql vql 0 v = v(vqh)*2/3
Idp dp 0 {iden}
Idn dn 0 {iden}
Iirb vdd irb {iden/21}
Vsq sq 0 0.9
Xsq 0 ip in dp dn sq vqh vql ap an lk v1 vintar_sqdiv
Xaux vdd 0 sq ip in ap an lk v1 dp dn vqh vql irb vintar_sqaux
XMa ibavg ibavg 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMb ibbuf ibbuf 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMc ibsa ibsa 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMd ibsb ibsb 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends front_chain

X1 vdd vin1 vcm pdh pdhb front_chain
X3 vdd vin3 vcm pdh pdhb front_chain
X4 vdd vin4 vcm pdh pdhb front_chain

.control
save i(vr) w1 w3 w4 vcm_src i(v.x1.vip) i(v.x1.vin) i(v.x1.vsq) i(v.x3.vip) i(v.x3.vin) i(v.x3.vsq) i(v.x4.vip) i(v.x4.vin) i(v.x4.vsq) x3.xvi.x x4.xvi.x
tran 1n 16u 10u 1n
let rin = -1/i(vr)
meas tran m_rin avg rin from=12u to=16u

* each chain in percent of the input's mean square: the conveyor's (Ip - In)^2, its floor
* 2 Ip In, the core against its own inputs, and Isq Iden against the input
foreach k 1 3 4
  let ip = i(v.x{$k}.vip)
  let in = i(v.x{$k}.vin)
  let isq = -i(v.x{$k}.vsq)
  let vi = v(w{$k}) - v(vcm_src)
  let v2 = vi*vi
  let d2 = (ip - in)*(ip - in)
  let pn = ip*in
  let law = (ip*ip + in*in)/iden
  meas tran m_v2 avg v2 from=12u to=16u
  meas tran m_d2 avg d2 from=12u to=16u
  meas tran m_pn avg pn from=12u to=16u
  meas tran m_isq avg isq from=12u to=16u
  meas tran m_law avg law from=12u to=16u
  let i2 = m_v2/((m_rin + 50)*(m_rin + 50))
  let conv = 100*(m_d2/i2 - 1)
  let floor = 100*2*m_pn/i2
  let core = 100*(m_isq/m_law - 1)
  let whole = 100*(m_isq*iden/i2 - 1)
  echo "chain $k: rin $&m_rin conveyor $&conv floor $&floor core $&core whole $&whole pct of mean square"
end

* time Ip - In of each pulse chain against its input, both at half the pulse height
let vhalf = (cr_high + cr_low)/2
let ihalf = vhalf/(m_rin + 50)
let vp = v(w3) - v(vcm_src)
let dp = i(v.x3.vip) - i(v.x3.vin)
meas tran t_in when vp=$&vhalf rise=1 from=12u
meas tran t_out when dp=$&ihalf rise=1 from=12u
let delay = (t_out - t_in)*1e9
echo "chain 3: turn-on delay $&delay ns"
let vp4 = v(w4) - v(vcm_src)
let dp4 = i(v.x4.vip) - i(v.x4.vin)
let vhalf4 = -vhalf
let ihalf4 = -ihalf
meas tran t_in4 when vp4=$&vhalf4 fall=1 from=12u
meas tran t_out4 when dp4=$&ihalf4 fall=1 from=12u
let delay4 = (t_out4 - t_in4)*1e9
echo "chain 4: turn-on delay $&delay4 ns"

* how far X leaves VCM on each pulse train
let x3 = v(x3.xvi.x) - v(vcm_src)
let x4 = v(x4.xvi.x) - v(vcm_src)
meas tran x3lo min x3 from=12u to=16u
meas tran x3hi max x3 from=12u to=16u
meas tran x4lo min x4 from=12u to=16u
meas tran x4hi max x4 from=12u to=16u
let x3mv = 1000*x3lo
let x3pmv = 1000*x3hi
let x4mv = 1000*x4lo
let x4pmv = 1000*x4hi
echo "chain 3: X from $&x3mv to $&x3pmv mV about VCM"
echo "chain 4: X from $&x4mv to $&x4pmv mV about VCM"
wrdata front_wave.txt w3 w4 vcm_src i(v.x3.vip) i(v.x3.vin) i(v.x4.vip) i(v.x4.vin) x3.xvi.x x4.xvi.x
.endc
.end

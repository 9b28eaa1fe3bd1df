VINTAR conveyor and core on ideal averager neighbours, one sine
.options method=gear reltol=1e-4
.include ip/vintar_ref.spice
.include ip/vintar_vi.spice
.include build/extracted/vintar_sqdiv_selft0.spice
.include ip/vintar_sqaux.spice
* fin and arms are given on the command line (benches/crest_run.sh)
.param per={1/fin} edge=10n iden={arms/25k}
.csparam iden={iden}

* supplies ramp up in 1 us; PD released at 1 us
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpdh pdh 0 pwl(0 {vdd} 1u {vdd} 1.01u 0)
Vpdhb pdhb 0 pwl(0 0 1u 0 1.01u {vdd})

* input on VDDA/2 through 50 ohm; Iden held at the input's rms current
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vsn w1 vcm_src sin(0 {arms*sqrt(2)} {fin})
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

.control
save i(vr) w1 vcm_src i(v.x1.vip) i(v.x1.vin) i(v.x1.vsq) x1.xvi.x
tran 1n 16u 10u 1n
let rin = -1/i(vr)
meas tran m_rin avg rin from=12u to=16u

* each chain in percent of the input's mean square: the conveyor's (Ip - In)^2, its floor
* 2 Ip In, the core against its own inputs, and Isq Iden against the input
foreach k 1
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

let x1 = v(x1.xvi.x) - v(vcm_src)
meas tran x1lo min x1 from=12u to=16u
meas tran x1hi max x1 from=12u to=16u
let x1mv = 1000*x1lo
let x1pmv = 1000*x1hi
echo "chain 1: X from $&x1mv to $&x1pmv mV about VCM"
.endc
.end

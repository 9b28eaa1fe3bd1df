VINTAR npn collector-emitter voltage bench
.include ip/vintar_top.spice
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu
.param fin=500k per={1/fin} edge=10n
.include benches/stimulus.inc

* supplies ramp up in 1 us, which also starts the reference
Vdda vdda 0 pwl(0 0 1u {vdd})
Vddd vddd 0 pwl(0 0 1u {vddd})

* input at 500 kHz on the bench common mode, each through 50 ohm: first a sine of 1.0 V
* peak, beyond full scale, for the largest VCE; then the full-scale sine of 500 mV rms and
* the crest-factor-3 pulse train of 250 mV rms for the smallest
.param sineamp=1.0 pulseon=0
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Vcmi cmi 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vpulse pulse_src cmi pulse({pulseon*cr_low} {pulseon*cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
Vin vin_src pulse_src sin(0 {sineamp} {fin})
Rin vin_src vin 50

* The first run holds power-down for 21 us after the supply ramp, wakes, keeps FAST for 18 us,
* powers down again from the active state and, 30 us later, wakes a second time with FAST,
* as the sequencer does; the runs for the smallest VCE wake at 2 us.
.param twake=22u thold=18u tsleep=56u twake2={tsleep+30u}
Vpd pd_src 0 pwl(0 0 1u {vddd} {twake} {vddd} {twake+10n} 0 {tsleep} 0 {tsleep+10n} {vddd}
+ {twake2} {vddd} {twake2+10n} 0)
Rpd pd_src pd 1k
Vfast fast_src 0 pwl(0 0 1u {vddd} {twake+thold} {vddd} {twake+thold+10n} 0 {twake2} 0
+ {twake2+10n} {vddd} {twake2+thold} {vddd} {twake2+thold+10n} 0)
Rfast fast_src fast 1k

Xdut vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

* one line for each collector and emitter pair of the macro's npn13G2 devices
.control
save xdut.idenn xdut.idenp xdut.in xdut.ip xdut.isq xdut.vqh xdut.vql xdut.an xdut.ap xdut.xsq.bn xdut.xsq.bp xdut.v1 xdut.xsq.v2 xdut.lk xdut.xsq.cp xdut.xsq.cn xdut.xsqaux.xbp.r xdut.xsqaux.xbn.r xdut.xsqaux.xbp.mb xdut.xsqaux.xbn.mb xdut.ipr xdut.inr xdut.idenf xdut.xfloor.a xdut.xfloor.cf xdut.xfloor.b xdut.xfloor.sq xdut.xfloor.sp xdut.xfloor.rc
tran 5n 98u 0 5n
let vce_q1p = v(xdut.ap)
meas tran q1p max vce_q1p
let vce_q1n = v(xdut.an)
meas tran q1n max vce_q1n
let vce_q2p = v(xdut.xsq.cp) - v(xdut.ap)
meas tran q2p max vce_q2p
let vce_q2n = v(xdut.xsq.cn) - v(xdut.an)
meas tran q2n max vce_q2n
let vce_q3p = v(xdut.vql) - v(xdut.idenp)
meas tran q3p max vce_q3p
let vce_q3n = v(xdut.vql) - v(xdut.idenn)
meas tran q3n max vce_q3n
let vce_q4 = v(xdut.isq)
meas tran q4 max vce_q4
let vce_qd3 = v(xdut.vqh) - v(xdut.xsq.v2)
meas tran qd3 max vce_qd3
let vce_qd2 = v(xdut.xsq.v2) - v(xdut.v1)
meas tran qd2 max vce_qd2
let vce_qd1 = v(xdut.v1)
meas tran qd1 max vce_qd1
let vce_qfp = v(xdut.vqh) - v(xdut.xsq.bp)
meas tran qfp max vce_qfp
let vce_qfn = v(xdut.vqh) - v(xdut.xsq.bn)
meas tran qfn max vce_qfn
let vce_qbp = v(xdut.xsq.bp)
meas tran qbp max vce_qbp
let vce_qbn = v(xdut.xsq.bn)
meas tran qbn max vce_qbn
let vce_qcp = v(xdut.xsq.v2) - v(xdut.xsq.bp)
meas tran qcp max vce_qcp
let vce_qcn = v(xdut.xsq.v2) - v(xdut.xsq.bn)
meas tran qcn max vce_qcn
let vce_qr = v(xdut.lk)
meas tran qr max vce_qr
let vce_qdp = v(xdut.ip) - v(xdut.xsq.cp)
meas tran qdp max vce_qdp
let vce_qdn = v(xdut.in) - v(xdut.xsq.cn)
meas tran qdn max vce_qdn

* base-current return replicas and their cascodes in vintar_sqaux
let vce_qrbp = v(xdut.xsqaux.xbp.r)
meas tran qrbp max vce_qrbp
let vce_qrbn = v(xdut.xsqaux.xbn.r)
meas tran qrbn max vce_qrbn
let vce_qmbp = v(xdut.vql) - v(xdut.xsqaux.xbp.r)
meas tran qmbp max vce_qmbp
let vce_qmbn = v(xdut.vql) - v(xdut.xsqaux.xbn.r)
meas tran qmbn max vce_qmbn
* the floor loop of vintar_sqfloor
let vce_fq1 = v(xdut.xfloor.a)
meas tran fq1 max vce_fq1
let vce_fq2 = v(xdut.xfloor.cf) - v(xdut.xfloor.a)
meas tran fq2 max vce_fq2
let vce_fqda = v(xdut.ipr) - v(xdut.xfloor.cf)
meas tran fqda max vce_fqda
let vce_fqdb = v(xdut.inr) - v(xdut.xfloor.cf)
meas tran fqdb max vce_fqdb
* both helpers, XQf on IPR and XQfn on INR, from VQH to B
let vce_fqf = v(xdut.vqh) - v(xdut.xfloor.b)
meas tran fqf max vce_fqf
let vce_fqb = v(xdut.xfloor.b)
meas tran fqb max vce_fqb
let vce_fq3 = v(xdut.vql) - v(xdut.idenf)
meas tran fq3 max vce_fq3
let vce_fq4 = v(xdut.xfloor.sq)
meas tran fq4 max vce_fq4
let vce_fqs = v(xdut.xfloor.sp)
meas tran fqs max vce_fqs
let vce_fqr = v(xdut.xfloor.rc)
meas tran fqr max vce_fqr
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
echo "vce_max_v = $&qcp"
echo "vce_max_v = $&qcn"
echo "vce_max_v = $&qr"
echo "vce_max_v = $&qdp"
echo "vce_max_v = $&qdn"
echo "vce_max_v = $&qrbp"
echo "vce_max_v = $&qrbn"
echo "vce_max_v = $&qmbp"
echo "vce_max_v = $&qmbn"
echo "vce_max_v = $&fq1"
echo "vce_max_v = $&fq2"
echo "vce_max_v = $&fqda"
echo "vce_max_v = $&fqdb"
echo "vce_max_v = $&fqf"
echo "vce_max_v = $&fqb"
echo "vce_max_v = $&fq3"
echo "vce_max_v = $&fq4"
echo "vce_max_v = $&fqs"
echo "vce_max_v = $&fqr"

* smallest VCE of any Q2 and Q3 unit, full-scale sine (500 mV rms) and crest-factor-3
* pulses (250 mV rms), read after the release of FAST and stopped before power-down
foreach drive 1 3
  if $drive = 1
    alterparam sineamp=0.707106781
    alterparam twake=2u
    alterparam thold=18u
    alterparam tsleep=1
  else
    alterparam sineamp=0
    alterparam pulseon=1
  end
  reset
  save xdut.idenn xdut.idenp xdut.vql xdut.an xdut.ap xdut.xsq.cp xdut.xsq.cn
  tran 5n 32u 0 5n
  let low_q2p = v(xdut.xsq.cp) - v(xdut.ap)
  let low_q2n = v(xdut.xsq.cn) - v(xdut.an)
  let low_q3p = v(xdut.vql) - v(xdut.idenp)
  let low_q3n = v(xdut.vql) - v(xdut.idenn)
  meas tran m2p min low_q2p from=24u to=32u
  meas tran m2n min low_q2n from=24u to=32u
  meas tran m3p min low_q3p from=24u to=32u
  meas tran m3n min low_q3n from=24u to=32u
  let low = m2p
  if m2n < low
    let low = m2n
  end
  if m3p < low
    let low = m3p
  end
  if m3n < low
    let low = m3n
  end
  echo "drive $drive: Q2 $&m2p $&m2n, Q3 $&m3p $&m3n"
  echo "vce_min_v = $&low"
end
.endc
.end

VINTAR squarer/divider idle-branch recovery, driven by the conveyor
.include ip/vintar_ref.spice
.include ip/vintar_vi.spice
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice
.include ip/vintar_avg.spice
.include benches/stimulus.inc
.options method=gear reltol=1e-4 klu

* Two chains of the macro's own blocks: reference, conveyor, core, returns and averager.
* The first reads a 2 MHz sine of 200 mV rms, the second crest-factor-3 pulses of 250 mV
* rms at 500 kHz. FAST is held, so that Iden settles on an eighth of C_avg, and the figures
* use the instantaneous Iden. Zero-volt sources between the blocks read Ip, In, Isq and Iden.
.param f1=2meg f3=500k per3={1/f3} edge=10n
.param tstop=28u twin=4u

* supplies ramp up in 1 us, which also starts the references; PD released, FAST held
Vdd vdd 0 pwl(0 0 1u {vdd})
Vpdh pdh 0 0
Vpdhb pdhb 0 pwl(0 0 1u {vdd})
Vfasth fasth 0 pwl(0 0 1u {vdd})
Vfasthb fasthb 0 0

* inputs on VDDA/2, each through 50 ohm
Vcm vcm_src 0 pwl(0 0 1u {vdd/2})
Rcm vcm_src vcm 50
Vsine vin1_src vcm_src sin(0 {0.2*sqrt(2)} {f1})
Rin1 vin1_src vin1 50
Vcrest vin3_src vcm_src pulse({cr_low} {cr_high} 0 {edge} {edge} {0.1*per3-edge} {per3})
Rin3 vin3_src vin3 50

* sine chain; IPR and INR, once vintar_vi has them, join the end of the Xvi line
Xref1 vdd 0 pdh pdhb ibvi1 ibavg1 ibbuf1 ibsa1 ibsb1 vintar_ref
Xvi1 vdd 0 vin1 vcm ibvi1 pdh ip1 in1 vintar_vi
Vip1 ip1 ipc1 0
Vin1 in1 inc1 0
Xsq1 0 ipc1 inc1 dpc1 dnc1 sqc1 vqh1 vql1 ap1 an1 lk1 v11 vintar_sqdiv
Xaux1 vdd 0 sqc1 ipc1 inc1 ap1 an1 lk1 v11 dpc1 dnc1 vqh1 vql1 irb1 vintar_sqaux
Vsq1 sq1 sqc1 0
Vdp1 dpc1 dp1 0
Vdn1 dnc1 dn1 0
Xavg1 vdd 0 sq1 ibavg1 pdh pdhb fasth fasthb vfilt1 dp1 dn1 vqh1 vql1 irb1 vintar_avg
XMbuf1 ibbuf1 ibbuf1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsa1 ibsa1 ibsa1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb1 ibsb1 ibsb1 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* crest-factor-3 chain
Xref3 vdd 0 pdh pdhb ibvi3 ibavg3 ibbuf3 ibsa3 ibsb3 vintar_ref
Xvi3 vdd 0 vin3 vcm ibvi3 pdh ip3 in3 vintar_vi
Vip3 ip3 ipc3 0
Vin3 in3 inc3 0
Xsq3 0 ipc3 inc3 dpc3 dnc3 sqc3 vqh3 vql3 ap3 an3 lk3 v13 vintar_sqdiv
Xaux3 vdd 0 sqc3 ipc3 inc3 ap3 an3 lk3 v13 dpc3 dnc3 vqh3 vql3 irb3 vintar_sqaux
Vsq3 sq3 sqc3 0
Vdp3 dpc3 dp3 0
Vdn3 dnc3 dn3 0
Xavg3 vdd 0 sq3 ibavg3 pdh pdhb fasth fasthb vfilt3 dp3 dn3 vqh3 vql3 irb3 vintar_avg
XMbuf3 ibbuf3 ibbuf3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsa3 ibsa3 ibsa3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb3 ibsb3 ibsb3 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.csparam tstop={tstop}
.csparam tfrom={tstop-twin}
.control
save i(vip1) i(vin1) i(vsq1) i(vdp1) i(vdn1) i(vip3) i(vin3) i(vsq3) i(vdp3) i(vdn3)
tran 1n $&tstop $&tfrom 1n

* core: mean of Isq against Ip^2/Iden + In^2/Iden of its own inputs
* whole: against (Ip - In)^2/Iden, so that the conveyor's floor and losses count too. Its
* Iden is the larger sink at each instant, since the idle loop's sink leaves saturation.
foreach k 1 3
  let ip = i(vip$k)
  let in = i(vin$k)
  let isq = i(vsq$k)
  let idp = i(vdp$k)
  let idn = i(vdn$k)
  let law = ip*ip/idp + in*in/idn
  let iden = (idp + idn + abs(idp - idn))/2
  let ideal = (ip - in)*(ip - in)/iden
  meas tran m_isq avg isq from=$&tfrom to=$&tstop
  meas tran m_law avg law from=$&tfrom to=$&tstop
  meas tran m_ideal avg ideal from=$&tfrom to=$&tstop
  meas tran m_iden avg iden from=$&tfrom to=$&tstop
  meas tran m_idle min in from=$&tfrom to=$&tstop
  let core = 100*(m_isq/m_law - 1)
  let whole = 100*(m_isq/m_ideal - 1)
  let iden_ua = 1e6*m_iden
  echo "chain $k: Iden $&iden_ua uA, least In $&m_idle A"
  if $k = 1
    echo "core_sine_2mhz_pct = $&core"
    echo "whole_sine_2mhz_pct = $&whole"
  else
    echo "core_crest3_pct = $&core"
    echo "whole_crest3_pct = $&whole"
  end
end
.endc
.end

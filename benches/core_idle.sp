VINTAR squarer/divider idle-branch recovery, driven by the conveyor
.include ip/vintar_ref.spice
.include ip/vintar_vi.spice
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice
.include ip/vintar_sqfloor.spice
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

* one chain of the macro's blocks; zero-volt sources read Ip, In, Isq and both Iden sinks
.subckt idle_chain vdd vin vcm pdh pdhb fasth fasthb
Xref vdd 0 pdh pdhb ibvi ibavg ibbuf ibsa ibsb vintar_ref
Xvi vdd 0 vin vcm ibvi pdh ip in ipr inr vintar_vi
Vip ip ipc 0
Vin in inc 0
Xsq 0 ipc inc dpc dnc sqc vqh vql ap an lk v1 vintar_sqdiv
Xaux vdd 0 sqc ipc inc ap an lk v1 dpc dnc vqh vql irb vintar_sqaux
Xfloor vdd 0 ipr inr idf sqc vqh vql v1 ap an pdh vintar_sqfloor
Vsq sq sqc 0
Vdp dpc dp 0
Vdn dnc dn 0
Xavg vdd 0 sq ibavg pdh pdhb fasth fasthb vfilt dp dn vqh vql irb idf vintar_avg
* unused reference outputs parked on diodes
XMbuf ibbuf ibbuf 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsa ibsa ibsa 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMsb ibsb ibsb 0 0 sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends idle_chain

* sine chain and crest-factor-3 chain
X1 vdd vin1 vcm pdh pdhb fasth fasthb idle_chain
X3 vdd vin3 vcm pdh pdhb fasth fasthb idle_chain

.csparam tstop={tstop}
.csparam tfrom={tstop-twin}
.control
save i(v.x1.vip) i(v.x1.vin) i(v.x1.vsq) i(v.x1.vdp) i(v.x1.vdn) i(v.x3.vip) i(v.x3.vin) i(v.x3.vsq) i(v.x3.vdp) i(v.x3.vdn)
tran 1n $&tstop $&tfrom 1n

* core: mean of Isq against Ip^2/Iden + In^2/Iden of its own inputs
* whole: against (Ip - In)^2/Iden, so that the conveyor's floor and losses count too. Its
* Iden is the larger sink at each instant, since the idle loop's sink leaves saturation.
foreach k 1 3
  let ip = i(v.x{$k}.vip)
  let in = i(v.x{$k}.vin)
  let isq = i(v.x{$k}.vsq)
  let idp = i(v.x{$k}.vdp)
  let idn = i(v.x{$k}.vdn)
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

VINTAR averager and buffer on an ideal squarer/divider
.options method=gear reltol=1e-4
.include ip/vintar_avg.spice
.include ip/vintar_buf.spice
.include benches/stimulus.inc
.param fin=500k per={1/fin} edge=10n steps=200 trel=28u rin=25.05k
.param rmsw={shape == 1 ? rms_1 : shape == 2 ? rms_2 : rms_3}
.param son=1
.param tsine={shape == 3 ? 20e-6 : 24e-6} tshape={shape == 3 ? 52e-6 : 24e-6}
.param twin={ceil(5e-6*fin - 1e-9)/fin}
.csparam trel={trel}
.csparam tsine={tsine}
.csparam tshape={tshape}
.csparam twin={twin}
.csparam tmax={1/(steps*fin)}

* supplies, bias and logic at VDDA level; PD released at 2 us, FAST at trel
Vdd vdd 0 pwl(0 0 1u {vdd})
Iib vdd ib pwl(0 0 1u 0 2u 2u)
Iibb vdd ibb pwl(0 0 1u 0 2u 2u)
Ven en 0 pwl(0 0 2u 0 3u 1)
Vpdh pdh 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vpdhb pdhb 0 pwl(0 0 2u 0 2.01u {vdd})
Vfh fasth 0 pwl(0 0 1u {vdd} {trel} {vdd} {trel+10n} 0)
Vfhb fasthb 0 pwl(0 0 {trel} 0 {trel+10n} {vdd})

* core stand-ins: the rail, node C of each loop and the return's diode at fixed levels
Vqh vqh 0 {vqh}
Virb irb 0 {vc}
Vidf idf 0 {vc}
Vdp dp 0 {vc}
Vdn dn 0 {vc}

* the wave bench's shapes, then the sine of equal rms (son = 0)
.if (shape == 1)
Vsh w1 0 pulse({-son*sq_amp} {son*sq_amp} 0 {edge} {edge} {per/2-edge} {per})
.elseif (shape == 2)
Vsh w1 0 pulse({-son*tri_amp} {son*tri_amp} 0 {per/2} {per/2} 1p {per})
.else
Vsh w1 0 pulse({son*cr_low} {son*cr_high} 0 {edge} {edge} {0.1*per-edge} {per})
.endif
Vsn w w1 sin(0 {(1-son)*rmsw*sqrt(2)} {fin})

* ideal loops: Ip^2/Iden+ + In^2/Iden- out of ISQ, each divided by its own sink's current
* Clip the current and floor the divisor, so that the start from zero Iden stays bounded.
Vsqm isq isqb 0
Bsq isqb 0 i = v(en)*min((max(v(w),0)/rin)^2/max(-i(vdp),0.3u) + (max(-v(w),0)/rin)^2/max(-i(vdn),0.3u), 300u)

Xavg vdd 0 isq ib pdh pdhb fasth fasthb vfilt dp dn vqh vql irb idf vintar_avg
Xbuf vdd 0 vfilt ibb pdh vout vintar_buf
XCload vout 0 cap_cmim w=57.7u l=57.7u

.control
foreach half 0 1
  if $half = 1
    alterparam son=0
    reset
  end
  save vout xavg.vavg vfilt w i(vdp) i(vsqm)
  if $half = 0
    let tstop = trel + tshape + 2 * twin
  else
    let tstop = trel + tsine + 2 * twin
  end
  let tstart = tstop - 2 * twin - 1 / fin
  tran $&tmax $&tstop $&tstart $&tmax

  * report means over the last window
  let tw0 = tstop - twin
  let tw1 = tw0 - twin
  let v2 = v(w)*v(w)
  let iden = -i(vdp)
  meas tran m_v2 avg v2 from=$&tw0 to=$&tstop
  meas tran m_isq avg i(vsqm) from=$&tw0 to=$&tstop
  meas tran m_iden avg iden from=$&tw0 to=$&tstop
  meas tran m_vavg avg xavg.vavg from=$&tw0 to=$&tstop
  meas tran m_vout avg vout from=$&tw0 to=$&tstop
  meas tran p_vout avg vout from=$&tw1 to=$&tw0
  let avg_gain = m_vavg/m_isq
  let fb_res = m_vavg/m_iden
  let drift = 100*(m_vout/p_vout - 1)
  if $half = 0
    echo "shape: v2 $&m_v2 isq $&m_isq iden $&m_iden vavg $&m_vavg vout $&m_vout drift_pct $&drift aravg $&avg_gain rfb $&fb_res"
    set vshape = "$&m_vout"
  else
    echo "sine: v2 $&m_v2 isq $&m_isq iden $&m_iden vavg $&m_vavg vout $&m_vout drift_pct $&drift aravg $&avg_gain rfb $&fb_res"
    let dev = 100*($vshape/m_vout - 1)
    echo "shape_vs_sine_pct = $&dev"
  end
end
.endc
.end

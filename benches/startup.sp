VINTAR reference start-up bench
.include ip/vintar_ref.spice
.include ip/vintar_top.spice
* KLU solves these transients about a fifth faster than the default solver, with the same
* readings; the loop and waveform benches keep the default, since operating points failed there under KLU.
.options method=gear reltol=1e-4 klu

* each output ends in a diode-connected nMOS, as in the blocks it feeds
.subckt refload P VSSA
XN P P VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends refload

* supply ramp from 0 to vdd in 10 us, power-down released throughout
Vramp vddr 0 pwl(0 0 10u {vdd})
Vpdr pdr 0 0
Xramp vddr 0 pdr vddr r1 r2 r3 r4 r5 vintar_ref
Vmr r1 r1m 0
Xlr1 r1m 0 refload
Xlr2 r2 0 refload
Xlr3 r3 0 refload
Xlr4 r4 0 refload
Xlr5 r5 0 refload

* power-down released at 2 us with 10 ns edges
Vpdd vddp 0 {vdd}
Vpdh pdh 0 pwl(0 {vdd} 2u {vdd} 2.01u 0)
Vpdhb pdhb 0 pwl(0 0 2u 0 2.01u {vdd})
Xpd vddp 0 pdh pdhb p1 p2 p3 p4 p5 vintar_ref
Vmp p1 p1m 0
Xlp1 p1m 0 refload
Xlp2 p2 0 refload
Xlp3 p3 0 refload
Xlp4 p4 0 refload
Xlp5 p5 0 refload

* Whole macro held in power-down: VDDA ramps in 10 us while VDDD, and with it PD, stays
* low until 12 us, under a 500 mV rms input. VOUT must stay clamped throughout.
Vmacro vdda 0 pwl(0 0 10u {vdd})
Vmacrod vddd 0 pwl(0 0 12u 0 13u {vddd})
Vcm vcm 0 pwl(0 0 10u {vdd/2})
Vin vin_src vcm sin(0 0.707 500k)
Rin vin_src vin 50
Rpd vddd pd 1k
Rfast vddd fast 1k
Xmacro vdda 0 vddd vin vcm vout pd fast vintar_top
XCload vout 0 cap_cmim w=57.7u l=57.7u

* The macro's blocks wired as in vintar_top, with ammeters on the main loops' and the
* floor loop's share of ISQ, woken from power-down at zero input, 25 mV rms and 500 mV
* rms (500 kHz). The floor loop must never take more out of ISQ than the main loops give.
.subckt probe_top VDDA VSSA VDDD VIN VCM VOUT PD FAST IMAIN IFLOOR
Xlspd VDDA VDDD VSSA PD PDH PDHB vintar_ls
Xlsfast VDDA VDDD VSSA FAST FASTH FASTHB vintar_ls
Xref VDDA VSSA PDH PDHB IBVI IBAVG IBBUF IBSPARE1 IBSPARE2 vintar_ref
Xvi VDDA VSSA VIN VCM IBVI PDH IP IN IPR INR vintar_vi
Xsq VSSA IP IN IDENP IDENN ISQM VQH VQL AP AN LK V1 vintar_sqdiv
Vmain ISQ ISQM 0
Xsqaux VDDA VSSA ISQ IP IN AP AN LK V1 IDENP IDENN VQH VQL IRB vintar_sqaux
Xfloor VDDA VSSA IPR INR IDENF ISQF VQH VQL V1 AP AN PDH vintar_sqfloor
Vfloor ISQF ISQ 0
Xavg VDDA VSSA ISQ IBAVG PDH PDHB FASTH FASTHB VFILT IDENP IDENN VQH VQL IRB IDENF vintar_avg
Xbuf VDDA VSSA VFILT IBBUF PDH VOUT vintar_buf
XMspare1 IBSPARE1 IBSPARE1 VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMspare2 IBSPARE2 IBSPARE2 VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* current sensing: each ammeter's current on a node of its own, as a voltage
BImain IMAIN VSSA v = 1e9 * i(Vmain)
BIfloor IFLOOR VSSA v = 1e9 * i(Vfloor)
.ends probe_top

* supplies and pins as in the sine bench's frame, but FAST falls at 28 us; PD falls at 2 us
Vwdda wvdda 0 pwl(0 0 1u {vdd})
Vwddd wvddd 0 pwl(0 0 1u {vddd})
Vwcm wvcm 0 pwl(0 0 1u {vdd/2})
Vwpd wpd 0 pwl(0 0 1u {vddd} 2u {vddd} 2.01u 0)
Vwfast wfast 0 pwl(0 0 1u {vddd} 28u {vddd} 28.01u 0)
Vw0 wvin0 wvcm 0
Vw1 wvin1 wvcm sin(0 0.035355 500k)
Vw2 wvin2 wvcm sin(0 0.70711 500k)
Xw0 wvdda 0 wvddd wvin0 wvcm wout0 wpd wfast wmain0 wfloor0 probe_top
Xw1 wvdda 0 wvddd wvin1 wvcm wout1 wpd wfast wmain1 wfloor1 probe_top
Xw2 wvdda 0 wvddd wvin2 wvcm wout2 wpd wfast wmain2 wfloor2 probe_top
XCw0 wout0 0 cap_cmim w=57.7u l=57.7u
XCw1 wout1 0 cap_cmim w=57.7u l=57.7u
XCw2 wout2 0 cap_cmim w=57.7u l=57.7u

.control
save i(Vmr) i(Vmp) vout wmain0 wfloor0 wmain1 wfloor1 wmain2 wfloor2 wout0 wout1 wout2
tran 5n 40u
wrdata clamp.txt v(vout)
let iramp = i(Vmr)
let ipd = i(Vmp)
let framp = iramp[length(iramp)-1]
let fpd = ipd[length(ipd)-1]
let eramp = abs(iramp/framp - 1)
let epd = abs(ipd/fpd - 1)
meas tran tramp when eramp=0.05 cross=last
meas tran tpd when epd=0.05 cross=last
let t_ramp_us = tramp*1e6
let t_pd_us = (tpd-2u)*1e6
echo "t_start_us = $&t_ramp_us"
echo "t_start_us = $&t_pd_us"

* outputs and the floor record, before the currents are resampled
foreach n 0 1 2
  let vend = v(wout$n)
  let last = vend[length(vend) - 1]
  echo "wake input=$n vout_end=$&last"
  let main$n = v(wmain$n)
  let floor$n = v(wfloor$n)
  let least = vecmin(main$n - floor$n)
  echo "wake input=$n instant_margin_na=$&least"
end
wrdata floor.txt v(wmain0) v(wfloor0) v(wmain1) v(wfloor1) v(wmain2) v(wfloor2)

* Margin of the main loops' Isq over the floor loop's output, nA, both as means over each
* input period (2 us) from time zero, so that the periods start with the release of PD.
* The averager sees only the mean, and the main loops' own Isq falls to near zero at every
* crossing, so an instantaneous figure would judge the crossings instead of the floor loop.
* A negative mean of the main loops (charge given back by their collectors when ISQ moves,
* or while the conveyor's idle currents are missing) is taken as zero: the floor loop must
* then give nothing. The least over a window sliding by one step is printed for the record;
* its edge can split the displacement pulse that both ammeters see when ISQ steps.
linearize main0 floor0 main1 floor1 main2 floor2
let period = 2u
let shift = floor(period / 5n + 0.5)
let windows = floor((length(time) - 1) / shift)
foreach n 0 1 2
  let qmain = integ(main$n)
  let qfloor = integ(floor$n)

  * each input period
  let worst = 1e12
  let start = 0
  repeat $&windows
    let mmain = (qmain[start + shift] - qmain[start]) / period
    let mfloor = (qfloor[start + shift] - qfloor[start]) / period
    let margin = mmain * (mmain gt 0) - mfloor
    if margin lt worst
      let worst = margin
    end
    let start = start + shift
  end
  echo "floor_margin_na = $&worst"
  echo "wake input=$n last_period main_na=$&mmain floor_na=$&mfloor margin_na=$&margin"

  * sliding window, for the record
  let len = length(qmain)
  let smain = (qmain[shift, len - 1] - qmain[0, len - 1 - shift]) / period
  let sfloor = (qfloor[shift, len - 1] - qfloor[0, len - 1 - shift]) / period
  let sliding = vecmin(smain * (smain gt 0) - sfloor)
  echo "wake input=$n sliding_margin_na=$&sliding"
end
.endc
.end

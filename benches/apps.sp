VINTAR application bench, overdrive recovery and zero input
.options method=gear reltol=1e-4
.include benches/frame.inc

* case 1: 200 mV rms at 500 kHz, overdriven to 1.5 V peak for 20 us from 50 us, once the
* reading has settled after the release of FAST; case 2: no input
.param fin=500k
.param ampl={case == 1 ? 0.2*sqrt(2) : 0}
.param burst={case == 1 ? 1.5 : 0}
.param extra={burst - ampl}
.param tburst=50u tover=70u
.csparam tburst={tburst}
.csparam tover={tover}

* VOUT comes back inside 2 % of the reading about 130 us after the burst (tt), so the record
* runs 155 us past it. A step of 1/100 of the period is enough
* for a 2 % band; with no input the solver needs no small step.
.param tmax={case == 1 ? 1/(100*fin) : 100n}
.param tstop={case == 1 ? tover + 155u : trel + 120u}
.csparam tmax={tmax}
.csparam tstop={tstop}

* The amplitude changes at whole periods, where the sine passes zero, so the input has no
* step. Each bound is a parameter of its own, since a sum inside the expression's braces was
* misread in the wake-up bench.
Bin vin_src cmi v = ({ampl} + {extra}*(u(time - {tburst}) - u(time - {tover}))) * sin({2*pi*fin}*time)

.control
save vout
tran $&tmax $&tstop 0 $&tmax
wrdata apps.txt v(vout)
echo "$&tburst $&tover" > burst.txt
.endc
.end

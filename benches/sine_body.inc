* VINTAR sine bench, body shared by the decks that set its step and tolerance
.include benches/frame.inc
.csparam fin={fin}

* FAST is released at 32 us (benches/frame.inc). The post script reads the last of two
* windows of whole periods, each at least 5 us long, that start tset after the release.
* The join of C_avg moves the reading for up to about 20 us after the release at 500 kHz;
* at 200 kHz it dips by up to 0.4 % 10 to 15 us after the release and recovers with 13
* to 18 us, and at 25 and 50 mV rms the reading first rises by up to 0.34 % and settles
* with tau/2 (about 22 us). So the last window ends 14 us after the release at 2 MHz,
* 30 us at 500 kHz, 45 us below 300 kHz, and 74 us below 75 mV rms.
.param tset={fin > 1e6 ? 4e-6 : (arms < 0.075 ? 64e-6 : (fin < 3e5 ? 35e-6 : 20e-6))}
.param twin={ceil(5e-6*fin - 1e-9)/fin}
.csparam tset={tset}
.csparam twin={twin}
.param tmax={1/(steps*fin)}
.csparam tmax={tmax}

* the sine, through the frame's 50 ohm
Vin vin_src cmi sin(0 {arms*sqrt(2)} {fin})

.control
save vout
let tstop = trel + tset + 2 * twin
let tstart = tstop - 2 * twin - 1 / fin
tran $&tmax $&tstop $&tstart $&tmax
wrdata vout.txt v(vout)
.endc


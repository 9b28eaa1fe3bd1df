VINTAR squarer/divider idle-branch recovery on ideal class-AB sources
.include ip/vintar_sqdiv.spice
.include ip/vintar_sqaux.spice
.options method=gear reltol=1e-4
.param iq=70n

* 2 MHz sine of 8 uA rms (200 mV rms on R_in); crest-factor-3 pulses of 10 uA rms at 500 kHz
.param f1=2meg ipk1={8u*sqrt(2)}
.param f3=500k per3={1/f3} high3={30u} low3={-30u/9}

* supplies, rail feeds and the stand-ins for the averager's VQL followers, two VBE of the three
Vdd vdd 0 {vdd}
Iqh1 vdd vqh1 6u
Bql1 vql1 0 v = v(vqh1)*2/3
Iqh3 vdd vqh3 6u
Bql3 vql3 0 v = v(vqh3)*2/3

* class-AB split with the product law Ip*In = Iq^2; the ideal below uses 2 Iq^2 = 9.8e-15
Vsine iin1 0 sin(0 {ipk1} {f1})
Vpulse iin3 0 pulse({low3} {high3} 0 10n 10n {0.1*per3-10n} {per3})
Bip1 vdd ip1 i = (v(iin1) + sqrt(v(iin1)*v(iin1) + 4*iq*iq))/2
Bin1 vdd in1 i = (-v(iin1) + sqrt(v(iin1)*v(iin1) + 4*iq*iq))/2
Bip3 vdd ip3 i = (v(iin3) + sqrt(v(iin3)*v(iin3) + 4*iq*iq))/2
Bin3 vdd in3 i = (-v(iin3) + sqrt(v(iin3)*v(iin3) + 4*iq*iq))/2

* divisor held at the rms of each input
Iden1p dp1 0 8u
Iden1n dn1 0 8u
Iden3p dp3 0 10u
Iden3n dn3 0 10u
Iirb1 vdd irb1 {8u/21}
Iirb3 vdd irb3 {10u/21}
Vsq1 sq1 0 0.9
Vsq3 sq3 0 0.9
Xsine 0 ip1 in1 dp1 dn1 sq1 vqh1 vql1 ap1 an1 lk1 v11 vintar_sqdiv
Xaux1 vdd 0 sq1 ip1 in1 ap1 an1 lk1 v11 dp1 dn1 vqh1 vql1 irb1 vintar_sqaux
Xcrest 0 ip3 in3 dp3 dn3 sq3 vqh3 vql3 ap3 an3 lk3 v13 vintar_sqdiv
Xaux3 vdd 0 sq3 ip3 in3 ap3 an3 lk3 v13 dp3 dn3 vqh3 vql3 irb3 vintar_sqaux

.control
save v(iin1) v(iin3) i(vsq1) i(vsq3)
tran 0.5n 6u 0 0.5n
let ideal1 = (v(iin1)*v(iin1) + 9.8e-15) / 8e-6
let ideal3 = (v(iin3)*v(iin3) + 9.8e-15) / 10e-6
let got1 = -i(vsq1)
let got3 = -i(vsq3)
meas tran m_ideal1 avg ideal1 from=2u to=6u
meas tran m_got1 avg got1 from=2u to=6u
meas tran m_ideal3 avg ideal3 from=2u to=6u
meas tran m_got3 avg got3 from=2u to=6u
let loss_sine = 100*(m_got1/m_ideal1 - 1)
let loss_crest = 100*(m_got3/m_ideal3 - 1)
echo "idle_sine_2mhz_pct = $&loss_sine"
echo "idle_crest3_pct = $&loss_crest"
.endc
.end

VINTAR Q4 base-current return alone
.include ip/vintar_sqaux.spice
.options method=gear reltol=1e-4

* The Q4 array of one loop (32 units) has its base, node C, driven by an ideal buffer from
* a diode array of 32 more units fed with 200 ns pulses every 2 us: 30 uA with Iden of
* 3.33 uA in the first instance, 90 uA with Iden of 10 uA in the second (Isq/Iden = 9, as
* in a crest-factor-3 input). The buffer supplies what the return leaves out, which Q3
* would carry in the core, so the reading moves by -Isq Igap / Iden at each instant.
.param per=2u edge=10n width=190n
.subckt q4unit c b e
XQ c b e e npn13G2 Nx=1 selft=0
.ends q4unit
.subckt q4row c b e
X0 c b e q4unit
X1 c b e q4unit
X2 c b e q4unit
X3 c b e q4unit
X4 c b e q4unit
X5 c b e q4unit
X6 c b e q4unit
X7 c b e q4unit
.ends q4row
.subckt q4array c b e
X0 c b e q4row
X1 c b e q4row
X2 c b e q4row
X3 c b e q4row
.ends q4array

* rails, and the ports that carry only leakage returns here, ISQ's apart from the Q4 array
Vdd vdd 0 {vdd}
Iqh vdd vqh 6u
XQh1 vqh vqh vh2 0 npn13G2 Nx=1 selft=0
XQh2 vh2 vh2 vh1 0 npn13G2 Nx=1 selft=0
XQh3 vh1 vh1 0 0 npn13G2 Nx=1 selft=0
Bql vql 0 v = v(vqh)*2/3
Vsq sq 0 0.9
Vsqx sqx 0 0.9
Vip ip 0 1.5
Vlk lk 0 0.25
Vv1 v1 0 0.75
Va a 0 0.75

* pulses of 30 uA
Iref1 0 cref1 pulse(10p 30u 0 {edge} {edge} {width} {per})
Xref1 cref1 cref1 0 q4array
Ec1 c1 0 cref1 0 1
Xq41 sq c1 0 q4array
Vcn1 cn1 0 0.6
Iirb1 vdd irb1 {3.333u/21}
Xaux1 vdd 0 sqx ip ip a a lk v1 c1 cn1 vqh vql irb1 vintar_sqaux

* pulses of 90 uA
Iref2 0 cref2 pulse(10p 90u 0 {edge} {edge} {width} {per})
Xref2 cref2 cref2 0 q4array
Ec2 c2 0 cref2 0 1
Xq42 sq2 c2 0 q4array
Vsq2 sq2 0 0.9
Vcn2 cn2 0 0.6
Iirb2 vdd irb2 {10u/21}
Xaux2 vdd 0 sqx ip ip a a lk v1 c2 cn2 vqh vql irb2 vintar_sqaux

.control
save i(ec1) i(ec2) i(vsq) i(vsq2)
tran 0.5n 8u 0 0.5n

* the gap left by the return: at 50 and 150 ns into a pulse, and averaged over its top
foreach k 1 2
  if $k = 1
    let gap = -i(ec1)
    let isq = -i(vsq)
    let iden = 3.333e-6
  else
    let gap = -i(ec2)
    let isq = -i(vsq2)
    let iden = 10e-6
  end
  let weighted = isq*gap
  meas tran g50 find gap at=6.05u
  meas tran g150 find gap at=6.15u
  meas tran gtop avg gap from=6.02u to=6.19u
  meas tran m_isq avg isq from=4u to=8u
  meas tran m_w avg weighted from=4u to=8u
  let g50_na = 1e9*g50
  let g150_na = 1e9*g150
  let gtop_na = 1e9*gtop
  let reading = -100*m_w/(m_isq*iden)
  echo "pulse $k: gap $&g50_na nA at 50 ns, $&g150_na nA at 150 ns"
  echo "gap_top_na = $&gtop_na"
  echo "return_reading_pct = $&reading"
end
.endc
.end

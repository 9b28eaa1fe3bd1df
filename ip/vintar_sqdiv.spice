* VINTAR squarer/divider core

* One unit of each loop device. Q1 and Q2 carry Ip, Q3 carries Iden and Q4 gives
* Isq = Ip^2/Iden. Units are repeated instances so that each draws its own mismatch.
.subckt vintar_sqdiv_unit P B A C K SQ VSSA
XQ1 A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ2 P B A VSSA npn13G2 Nx=1 selft=0
XQ3 K B C VSSA npn13G2 Nx=1 selft=0
XQ4 SQ C VSSA VSSA npn13G2 Nx=1 selft=0
.ends vintar_sqdiv_unit

* Base currents: a helper (Qf) drives the Q2 and Q3 bases from the IP node, and IDENP is
* forced into the Q3 collectors by a follower (Qk) and a sink (Qs) that pull node C, so
* Q4's base current comes out of the sink. No npn collector reaches VDDA.
.subckt vintar_sqdiv VSSA IP IN IDENP IDENN ISQ IBS

* bias stack: three diodes of four units; the top feeds the helpers, the middle the followers
XQd3a IBS IBS VC2 VSSA npn13G2 Nx=1 selft=0
XQd3b IBS IBS VC2 VSSA npn13G2 Nx=1 selft=0
XQd3c IBS IBS VC2 VSSA npn13G2 Nx=1 selft=0
XQd3d IBS IBS VC2 VSSA npn13G2 Nx=1 selft=0
XQd2a VC2 VC2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2b VC2 VC2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2c VC2 VC2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2d VC2 VC2 V1 VSSA npn13G2 Nx=1 selft=0
XQd1a V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1b V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1c V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1d V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
* The helpers draw the charge of the B nodes from IBS in bursts at each zero crossing.
XCbs IBS VSSA cap_cmim w=36.5u l=36.5u

* positive loop, 16 units a device
Xp00 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp01 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp02 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp03 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp04 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp05 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp06 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp07 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp08 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp09 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp10 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp11 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp12 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp13 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp14 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
Xp15 IP BP AP CP IDENP ISQ VSSA vintar_sqdiv_unit
* helper and its quarter-size sink of about 0.15 uA
XQfp IBS IP BP VSSA npn13G2 Nx=1 selft=0
XQbp BP V1 VSSA VSSA npn13G2 Nx=1 selft=0
* collector forcing; Qs is sized for 30 uA of Iden
XQkp VC2 IDENP MP VSSA npn13G2 Nx=1 selft=0
XQmpa MP V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmpb MP V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmpc MP V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmpd MP V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQspa CP MP VSSA VSSA npn13G2 Nx=1 selft=0
XQspb CP MP VSSA VSSA npn13G2 Nx=1 selft=0
XQspc CP MP VSSA VSSA npn13G2 Nx=1 selft=0
XQspd CP MP VSSA VSSA npn13G2 Nx=1 selft=0

* negative loop
Xn00 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn01 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn02 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn03 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn04 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn05 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn06 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn07 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn08 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn09 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn10 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn11 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn12 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn13 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn14 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
Xn15 IN BN AN CN IDENN ISQ VSSA vintar_sqdiv_unit
XQfn IBS IN BN VSSA npn13G2 Nx=1 selft=0
XQbn BN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQkn VC2 IDENN MN VSSA npn13G2 Nx=1 selft=0
XQmna MN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmnb MN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmnc MN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQmnd MN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQsna CN MN VSSA VSSA npn13G2 Nx=1 selft=0
XQsnb CN MN VSSA VSSA npn13G2 Nx=1 selft=0
XQsnc CN MN VSSA VSSA npn13G2 Nx=1 selft=0
XQsnd CN MN VSSA VSSA npn13G2 Nx=1 selft=0

* wire loads
XCip IP VSSA cparasitic c=20f
XCbp BP VSSA cparasitic c=40f
XCap AP VSSA cparasitic c=30f
XCcp CP VSSA cparasitic c=40f
XCkp IDENP VSSA cparasitic c=20f
XCin IN VSSA cparasitic c=20f
XCbn BN VSSA cparasitic c=40f
XCan AN VSSA cparasitic c=30f
XCcn CN VSSA cparasitic c=40f
XCkn IDENN VSSA cparasitic c=20f
XCsq ISQ VSSA cparasitic c=60f
.ends vintar_sqdiv

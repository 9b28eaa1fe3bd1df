* VINTAR squarer/divider core

* One unit of each loop device. Q1 and Q2 carry Ip, Q3 carries Iden and Q4 gives
* Isq = Ip^2/Iden. Units are repeated instances so that each draws its own mismatch.
.subckt vintar_sqdiv_unit P B A C K SQ VSSA
XQ1 A A VSSA VSSA npn13G2 Nx=1 selft=0
XQ2 P B A VSSA npn13G2 Nx=1 selft=0
XQ3 K B C VSSA npn13G2 Nx=1 selft=0
XQ4 SQ C VSSA VSSA npn13G2 Nx=1 selft=0
.ends vintar_sqdiv_unit

* eight units, one row of a loop's array
.subckt vintar_sqdiv_row P B A C K SQ VSSA
Xu0 P B A C K SQ VSSA vintar_sqdiv_unit
Xu1 P B A C K SQ VSSA vintar_sqdiv_unit
Xu2 P B A C K SQ VSSA vintar_sqdiv_unit
Xu3 P B A C K SQ VSSA vintar_sqdiv_unit
Xu4 P B A C K SQ VSSA vintar_sqdiv_unit
Xu5 P B A C K SQ VSSA vintar_sqdiv_unit
Xu6 P B A C K SQ VSSA vintar_sqdiv_unit
Xu7 P B A C K SQ VSSA vintar_sqdiv_unit
.ends vintar_sqdiv_row

* Iden is sunk from each loop's node C (IDENP, IDENN). A helper (Qf) drives the Q2 and
* Q3 bases from the IP node, so IP loses only the helper's base current. The bias
* current fed into VQH builds a three-VBE rail for the helper collectors; the averager
* buffers it down one VGS into VQL for the Q3 collectors. No npn collector reaches VDDA.
.subckt vintar_sqdiv VSSA IP IN IDENP IDENN ISQ VQH VQL

* rail stack, four units a diode
XQd3a VQH VQH V2 VSSA npn13G2 Nx=1 selft=0
XQd3b VQH VQH V2 VSSA npn13G2 Nx=1 selft=0
XQd3c VQH VQH V2 VSSA npn13G2 Nx=1 selft=0
XQd3d VQH VQH V2 VSSA npn13G2 Nx=1 selft=0
XQd2a V2 V2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2b V2 V2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2c V2 V2 V1 VSSA npn13G2 Nx=1 selft=0
XQd2d V2 V2 V1 VSSA npn13G2 Nx=1 selft=0
XQd1a V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1b V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1c V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1d V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
* The helpers draw the charge of the B nodes from VQH in bursts at each zero crossing.
XCqh VQH VSSA cap_cmim w=36.5u l=36.5u

* positive loop, 64 units a device in eight rows
Xpr0 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr1 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr2 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr3 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr4 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr5 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr6 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr7 IP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
* helper of four units, so that its VBE and with it Q2's VCE stay low
XQfpa VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpb VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpc VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpd VQH IP BP VSSA npn13G2 Nx=1 selft=0
* Half the stack current sinks from node B, so that it falls as fast as IP does at 2 MHz.
XQbpa BP V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQbpb BP V1 VSSA VSSA npn13G2 Nx=1 selft=0

* negative loop
Xnr0 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr1 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr2 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr3 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr4 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr5 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr6 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr7 IN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
XQfna VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnb VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnc VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnd VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQbna BN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQbnb BN V1 VSSA VSSA npn13G2 Nx=1 selft=0

.ends vintar_sqdiv

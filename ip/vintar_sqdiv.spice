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
* Q2 collects through a diode (CP, CN), so its VCE is about the helper's VBE instead of
* two VBE. LK gathers the collector-substrate leakage of 16 replica units, which
* vintar_sqaux returns into ISQ, the inputs and the Q1 nodes (AP, AN).
.subckt vintar_sqdiv VSSA IP IN IDENP IDENN ISQ VQH VQL AP AN LK V1

* rail stack, four units a diode and eight in the bottom one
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
XQd1e V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1f V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1g V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQd1h V1 V1 VSSA VSSA npn13G2 Nx=1 selft=0
* The helpers draw the charge of the B nodes from VQH in bursts at each zero crossing.
XCqh VQH VSSA cap_cmim w=36.5u l=36.5u

* positive loop, 32 units a device in four rows
Xpr0 CP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr1 CP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr2 CP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
Xpr3 CP BP AP IDENP VQL ISQ VSSA vintar_sqdiv_row
* Q2 collector diodes, 8 units, a quarter of the Q2 array
XQdpa0 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa1 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa2 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa3 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa4 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa5 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa6 IP IP CP VSSA npn13G2 Nx=1 selft=0
XQdpa7 IP IP CP VSSA npn13G2 Nx=1 selft=0
* helper of four units
XQfpa VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpb VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpc VQH IP BP VSSA npn13G2 Nx=1 selft=0
XQfpd VQH IP BP VSSA npn13G2 Nx=1 selft=0
* An eighth of the stack current sinks from node B, so that it falls with IP at 2 MHz.
* A larger sink starves the helper in the idle half-cycle at 25 mV rms.
XQbpa BP V1 VSSA VSSA npn13G2 Nx=1 selft=0
* Clamp node B one VBE below V2. Without it B falls to VSSA while Ip is still missing at
* wake-up, and the helper sees the whole VQH rail.
XQcpa V2 V2 BP VSSA npn13G2 Nx=1 selft=0
XQcpb V2 V2 BP VSSA npn13G2 Nx=1 selft=0

* negative loop
Xnr0 CN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr1 CN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr2 CN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
Xnr3 CN BN AN IDENN VQL ISQ VSSA vintar_sqdiv_row
* Q2 collector diodes
XQdna0 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna1 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna2 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna3 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna4 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna5 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna6 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQdna7 IN IN CN VSSA npn13G2 Nx=1 selft=0
XQfna VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnb VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnc VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQfnd VQH IN BN VSSA npn13G2 Nx=1 selft=0
XQbna BN V1 VSSA VSSA npn13G2 Nx=1 selft=0
XQcna V2 V2 BN VSSA npn13G2 Nx=1 selft=0
XQcnb V2 V2 BN VSSA npn13G2 Nx=1 selft=0

* leakage replicas, a quarter of the 64 Q4 units, eight along each side of the array
XQra0 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra1 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra2 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra3 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra4 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra5 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra6 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQra7 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb0 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb1 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb2 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb3 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb4 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb5 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb6 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0
XQrb7 LK VSSA VSSA VSSA npn13G2 Nx=1 selft=0

.ends vintar_sqdiv

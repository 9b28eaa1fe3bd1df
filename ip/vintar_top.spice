* VINTAR true-RMS detector macro

.subckt vintar_top VDDA VSSA VDDD VIN VCM VOUT PD FAST
Xlspd VDDA VDDD VSSA PD PDH PDHB vintar_ls
Xlsfast VDDA VDDD VSSA FAST FASTH FASTHB vintar_ls
Xref VDDA VSSA PDH PDHB IBVI IBAVG IBBUF IBSPARE1 IBSPARE2 vintar_ref
Xvi VDDA VSSA VIN VCM IBVI PDH IP IN IPR INR vintar_vi
Xsq VSSA IP IN IDENP IDENN ISQ VQH VQL AP AN LK V1 vintar_sqdiv
Xsqaux VDDA VSSA ISQ IP IN AP AN LK V1 IDENP IDENN VQH VQL IRB vintar_sqaux
Xfloor VDDA VSSA IPR INR IDENF ISQ VQH VQL V1 AP AN PDH vintar_sqfloor
Xavg VDDA VSSA ISQ IBAVG PDH PDHB FASTH FASTHB VFILT IDENP IDENN VQH VQL IRB IDENF vintar_avg
Xbuf VDDA VSSA VFILT IBBUF PDH VOUT vintar_buf

* spare reference outputs parked on diodes
XMspare1 IBSPARE1 IBSPARE1 VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMspare2 IBSPARE2 IBSPARE2 VSSA VSSA sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends vintar_top

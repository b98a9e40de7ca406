* ============================================================================
* cml2cmos.sp   CML level H to 1.2 V CMOS converter
* ============================================================================
.subckt cml2cmos inp inn out ibias vcc vdd vss

* ----------------------------------------------------------------------------
* level shift, one Vbe and 0.55 V
* ----------------------------------------------------------------------------
* The followers and shift resistors hold every sg13_lv gate below 1.25 V. The
* 2.5 V nodes touch only HBTs, rppd and the bypass MIM.
XQfp  vcc   inp   ap    vss  npn13G2 Nx=1                     ; 0.1 mA follower
XQfn  vcc   inn   an    vss  npn13G2 Nx=1                     ; 0.1 mA follower
XRsp  ap    bp    vss   rppd w=1u l=21u                       ; 5.5 k, 0.55 V shift
XRsn  an    bn    vss   rppd w=1u l=21u                       ; 5.5 k, 0.55 V shift
XCsp  ap    bp    cap_cmim w=5.5u l=5.5u                      ; 45 fF bypass, keeps the edge
XCsn  an    bn    cap_cmim w=5.5u l=5.5u                      ; 45 fF bypass, keeps the edge
XMsp  bp    ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 unit
XMsn  bn    ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 unit

* ----------------------------------------------------------------------------
* current mirror comparator
* ----------------------------------------------------------------------------
XM1   d1    bp    tail  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switches at 0.15 V
XM2   d2    bn    tail  vss  sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; switches at 0.15 V
XMt   tail  ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 0.2 mA
XM3   d1    d1    vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode
XM4   d2    d2    vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; diode
XM5   x     d1    vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1 pull up
XM6   y     d2    vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1:1
XM7   y     y     vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode
XM8   x     y     vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 1:1 pull down

* ----------------------------------------------------------------------------
* output inverters
* ----------------------------------------------------------------------------
XM9   z     x     vss   vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; light load on x
XM10  z     x     vdd   vdd  sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; light load on x
XM11  out   z     vss   vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 fF in 15 ps
XM12  out   z     vdd   vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 10 fF in 15 ps

Cw1   out   vss   3f                                          ; estimated wire load
.ends cml2cmos

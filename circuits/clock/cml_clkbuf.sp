* ============================================================================
* cml_clkbuf.sp   divided clock net driver, CML stage and followers
* ============================================================================

.subckt cml_clkbuf inp inn outp outn ibias vcc vss units=20

* units sets the CML tail in unit devices and each follower sinks the
* same, so the buffer draws three times that.
.param nx    = {ceil(units/10)}
* rppd lengths at w=2u follow R = (257.5*l/um + 70)/2 ohm, fitted at tt.
.param lload = {(2*3000/units - 70)/257.5*1u}
.param ldrop = {(2*6500/units - 70)/257.5*1u}

* ----------------------------------------------------------------------------
* CML stage
* ----------------------------------------------------------------------------
XRLP  vcc     bufn   vss  rppd  w=2u  l={lload}        ; 0.3 V swing
XRLN  vcc     bufp   vss  rppd  w=2u  l={lload}        ; 0.3 V swing
XQIP  bufn    inp    emit  vss  npn13G2  Nx={nx}       ; 1 mA/Nx at most
XQIN  bufp    inn    emit  vss  npn13G2  Nx={nx}       ; 1 mA/Nx at most

* The inputs sit at level H, so the pair's emitters reach 1.8 V at fast.
* A resistor in series with the tail device drops 0.65 V to keep the
* sg13_lv drain under 1.32 V.
XRT   emit    tail   vss  rppd  w=2u  l={ldrop}        ; 0.65 V drop
XMT   tail    ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; unit tail device

* ----------------------------------------------------------------------------
* output followers
* ----------------------------------------------------------------------------
* The net load, not the bias, sets the edge current, so the followers keep
* Nx=4 at every size to hold the transient Vbe near 0.96 V at cold.
XQFP  vcc     bufp   outp  vss  npn13G2  Nx=4         ; 0.5 mA/Nx at most, room for edge current
XQFN  vcc     bufn   outn  vss  npn13G2  Nx=4         ; 0.5 mA/Nx at most, room for edge current

* Same drain protection as the tail, the followers sit at 1.8 V at fast.
XRFP  outp    sinkp  vss  rppd  w=2u  l={ldrop}        ; 0.65 V drop
XRFN  outn    sinkn  vss  rppd  w=2u  l={ldrop}        ; 0.65 V drop
XMFP  sinkp   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; unit sink device
XMFN  sinkn   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; unit sink device

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
CWBP  bufp    vss  4f      ; estimated wire load
CWBN  bufn    vss  4f      ; estimated wire load
.ends cml_clkbuf

* ============================================================================
* cml_div2.sp   static CML divide-by-two from two latches
* ============================================================================

.subckt cml_div2 ckp ckn qp qn ibias vcc vss units=10

* units sets each latch tail in unit devices, so the divider draws twice
* that. Emitters grow one Nx per 0.75 mA to hold Vbe under 0.96 V at cold,
* switching peaks included.
.param nx    = {ceil(units/7.5)}
* rppd lengths at w=2u follow R = (257.5*l/um + 70)/2 ohm, fitted at tt.
.param lload = {(2*3000/units - 70)/257.5*1u}

* A divider has no preferred state. The lane sets master_p, master_n, qp
* and qn by .ic, which starts it in a known phase and lets the operating
* point converge.

* ----------------------------------------------------------------------------
* master latch, transparent while ckn is high
* ----------------------------------------------------------------------------
* loads
XRMP  vcc       master_p  vss  rppd  w=2u  l={lload}    ; 0.3 V at the latch tail
XRMN  vcc       master_n  vss  rppd  w=2u  l={lload}    ; 0.3 V at the latch tail

* track pair, fed back crossed from the slave
XQMTP master_n  qn        master_track  vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most
XQMTN master_p  qp        master_track  vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most

* hold pair
XQMHP master_n  master_p  master_hold   vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most
XQMHN master_p  master_n  master_hold   vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most

* clock pair and tail
XQMCT master_track  ckn   master_tail   vss  npn13G2  Nx={nx}  ; takes level L directly
XQMCH master_hold   ckp   master_tail   vss  npn13G2  Nx={nx}  ; takes level L directly
XMMT  master_tail   ibias vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                    ; unit tail device

* The off clock device leaves its pair's emitter node without a DC path.
* A few uA to vss hold it one Vbe below the pair's bases, for the
* operating point and for a long time step.
XRKMT master_track  vss  vss  rhigh  w=0.5u  l=130u        ; 390 kohm, 4 uA keep-alive
XRKMH master_hold   vss  vss  rhigh  w=0.5u  l=130u        ; 390 kohm, 4 uA keep-alive

* ----------------------------------------------------------------------------
* slave latch, transparent while ckp is high
* ----------------------------------------------------------------------------
* loads
XRSP  vcc       qp        vss  rppd  w=2u  l={lload}    ; 0.3 V at the latch tail
XRSN  vcc       qn        vss  rppd  w=2u  l={lload}    ; 0.3 V at the latch tail

* track pair
XQSTP qn        master_p  slave_track   vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most
XQSTN qp        master_n  slave_track   vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most

* hold pair
XQSHP qn        qp        slave_hold    vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most
XQSHN qp        qn        slave_hold    vss  npn13G2  Nx={nx}  ; 0.75 mA/Nx at most

* clock pair and tail
XQSCT slave_track   ckp   slave_tail    vss  npn13G2  Nx={nx}  ; takes level L directly
XQSCH slave_hold    ckn   slave_tail    vss  npn13G2  Nx={nx}  ; takes level L directly
XMST  slave_tail    ibias vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u                    ; unit tail device
XRKST slave_track   vss  vss  rhigh  w=0.5u  l=130u        ; 390 kohm, 4 uA keep-alive
XRKSH slave_hold    vss  vss  rhigh  w=0.5u  l=130u        ; 390 kohm, 4 uA keep-alive

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
CWMP  master_p  vss  4f    ; estimated wire load
CWMN  master_n  vss  4f    ; estimated wire load
CWSP  qp        vss  4f    ; estimated wire load
CWSN  qn        vss  4f    ; estimated wire load
CWCP  ckp       vss  6f    ; estimated wire load
CWCN  ckn       vss  6f    ; estimated wire load
.ends cml_div2

* ============================================================================
* clk_buf.sp   16 GHz clock termination and two-stage CML buffer
* ============================================================================

.subckt clk_buf cinp cinn ckp ckn ibias vcc vss

* ----------------------------------------------------------------------------
* termination
* ----------------------------------------------------------------------------
XRTP  cinp    ctap   vss  rppd  w=6u  l=0.89u          ; 50 ohm
XRTN  cinn    ctap   vss  rppd  w=6u  l=0.89u          ; 50 ohm
XCT   ctap    vss    cap_cmim  w=10u  l=10u            ; common-mode return, 150 fF

* ----------------------------------------------------------------------------
* first stage, 2 mA
* ----------------------------------------------------------------------------
XRAP  vcc     stage1_n  vss  rppd  w=4u  l=2.06u       ; 150 ohm, 0.3 V swing
XRAN  vcc     stage1_p  vss  rppd  w=4u  l=2.06u       ; 150 ohm, 0.3 V swing
XQAP  stage1_n  cinp  emit1  vss  npn13G2  Nx=2        ; 1 mA/Nx
XQAN  stage1_p  cinn  emit1  vss  npn13G2  Nx=2        ; 1 mA/Nx

* The bench clock common mode puts the emitters at 1.7 V at fast. A resistor
* in series with each tail device drops 0.65 V to keep the sg13_lv drain
* under 1.32 V.
XRA   emit1   tail1  vss  rppd  w=2u  l=2.25u          ; 325 ohm, 0.65 V drop
XMA   tail1   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=20
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; 2 mA tail

* ----------------------------------------------------------------------------
* second stage, 3 mA
* ----------------------------------------------------------------------------
XRBP  vcc     stage2_n  vss  rppd  w=4u  l=1.28u       ; 100 ohm, 0.3 V swing
XRBN  vcc     stage2_p  vss  rppd  w=4u  l=1.28u       ; 100 ohm, 0.3 V swing
XQBP  stage2_n  stage1_p  emit2  vss  npn13G2  Nx=3    ; 1 mA/Nx
XQBN  stage2_p  stage1_n  emit2  vss  npn13G2  Nx=3    ; 1 mA/Nx
XRB   emit2   tail2  vss  rppd  w=2u  l=1.41u          ; 217 ohm, 0.65 V drop
XMB   tail2   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=30
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; 3 mA tail

* ----------------------------------------------------------------------------
* output followers, 2.5 mA each
* ----------------------------------------------------------------------------
XQFP  vcc     stage2_p  ckp  vss  npn13G2  Nx=5        ; 0.5 mA/Nx, room for edge current
XQFN  vcc     stage2_n  ckn  vss  npn13G2  Nx=5        ; 0.5 mA/Nx, room for edge current
XRFP  ckp     sinkp  vss  rppd  w=2u  l=1.75u          ; 260 ohm, 0.65 V drop
XRFN  ckn     sinkn  vss  rppd  w=2u  l=1.75u          ; 260 ohm, 0.65 V drop
XMFP  sinkp   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=25
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; 2.5 mA sink
XMFN  sinkn   ibias  vss  vss  sg13_lv_nmos  w=4u  l=0.5u  m=25
+     as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u           ; 2.5 mA sink

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
CW1P  stage1_p  vss  5f    ; estimated wire load
CW1N  stage1_n  vss  5f    ; estimated wire load
CW2P  stage2_p  vss  5f    ; estimated wire load
CW2N  stage2_n  vss  5f    ; estimated wire load
.ends clk_buf

* ============================================================================
* cml_demux2.sp   CML 1:2 demultiplexer, MS and MSM paths
* ============================================================================
.subckt cml_demux2 dp dn ckp ckn d0p d0n d1p d1n ibias vcc vss unit=12

* unit is each latch tail in 100 uA bias units, 12, 6 and 3 for the 8, 4 and
* 2 GHz stages (6, 3 and 1.5 mA in all). The load length gives R x I = 0.3 V.
.param lload = {(0.3/(unit*100u) - 35)*2.006/260*1u}

* The 8 GHz stage doubles the emitter area so that Vbe stays below 0.96 V at
* cold with 1.2 mA in one device.
.param nx = {1 + floor(unit/10)}

* The off clock device of each latch leaves its pair's emitter node without
* a DC path. A few uA to vss hold that node one Vbe below the pair's bases,
* for the operating point and for a long time step.

* ms path, first latch, open while ckp low
XQAt1  an    dp    atrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQAt2  ap    dn    atrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQAh1  an    ap    ahld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQAh2  ap    an    ahld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQAc1  atrk  ckn   atail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XQAc2  ahld  ckp   atail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XRAp   vcc   ap    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XRAn   vcc   an    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XMA    atail ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m={unit} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail
XRKAt  atrk  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
XRKAh  ahld  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
CwAp   ap    vss   5f                                        ; estimated wire load
CwAn   an    vss   5f                                        ; estimated wire load

* ms path, second latch, open while ckp high
XQBt1  d1n   ap    btrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQBt2  d1p   an    btrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQBh1  d1n   d1p   bhld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQBh2  d1p   d1n   bhld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQBc1  btrk  ckp   btail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XQBc2  bhld  ckn   btail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XRBp   vcc   d1p   vss   rppd w=2u l={lload}                  ; 0.3 V swing
XRBn   vcc   d1n   vss   rppd w=2u l={lload}                  ; 0.3 V swing
XMB    btail ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m={unit} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail
XRKBt  btrk  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
XRKBh  bhld  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
CwBp   d1p   vss   5f                                        ; estimated wire load
CwBn   d1n   vss   5f                                        ; estimated wire load

* Both outputs change on the rising ckp edge. d0 carries the symbol taken at
* the falling edge before it, the earlier one, and d1 the symbol taken at that
* rising edge.
* msm path, first latch, open while ckp high
XQCt1  cn    dp    ctrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQCt2  cp    dn    ctrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQCh1  cn    cp    chld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQCh2  cp    cn    chld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQCc1  ctrk  ckp   ctail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XQCc2  chld  ckn   ctail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XRCp   vcc   cp    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XRCn   vcc   cn    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XMC    ctail ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m={unit} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail
XRKCt  ctrk  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
XRKCh  chld  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
CwCp   cp    vss   5f                                        ; estimated wire load
CwCn   cn    vss   5f                                        ; estimated wire load

* msm path, second latch, open while ckp low
XQDt1  fn    cp    dtrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQDt2  fp    cn    dtrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQDh1  fn    fp    dhld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQDh2  fp    fn    dhld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQDc1  dtrk  ckn   dtail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XQDc2  dhld  ckp   dtail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XRDp   vcc   fp    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XRDn   vcc   fn    vss   rppd w=2u l={lload}                  ; 0.3 V swing
XMD    dtail ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m={unit} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail
XRKDt  dtrk  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
XRKDh  dhld  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
CwDp   fp    vss   5f                                        ; estimated wire load
CwDn   fn    vss   5f                                        ; estimated wire load

* msm path, third latch, open while ckp high
XQEt1  d0n   fp    etrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQEt2  d0p   fn    etrk  vss  npn13G2 Nx={nx}                 ; 0.6 mA/Nx or less
XQEh1  d0n   d0p   ehld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQEh2  d0p   d0n   ehld  vss  npn13G2 Nx={nx}                 ; regenerates, loop gain 5
XQEc1  etrk  ckp   etail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XQEc2  ehld  ckn   etail vss  npn13G2 Nx={nx}                 ; Vce one Vbe
XREp   vcc   d0p   vss   rppd w=2u l={lload}                  ; 0.3 V swing
XREn   vcc   d0n   vss   rppd w=2u l={lload}                  ; 0.3 V swing
XME    etail ibias vss   vss  sg13_lv_nmos w=4u l=0.5u m={unit} as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail
XRKEt  etrk  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
XRKEh  ehld  vss   vss   rhigh w=0.5u l=130u                  ; 390 kohm, 4 uA keep-alive
CwEp   d0p   vss   5f                                        ; estimated wire load
CwEn   d0n   vss   5f                                        ; estimated wire load

.ends cml_demux2

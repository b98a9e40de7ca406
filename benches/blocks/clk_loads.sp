* ============================================================================
* clk_loads.sp   kit-device equivalents of the clock net loads
* ============================================================================

* ----------------------------------------------------------------------------
* one latch clock pair
* ----------------------------------------------------------------------------
* The upper pairs are reduced to one conducting device per side, so each
* collector sees an emitter as in the latch.
.subckt latch_clock_load ckp ckn ibias vcc vss units=15 nx=2
xqa       topa  ckp    tail  vss  npn13G2  Nx={nx}
xqb       topb  ckn    tail  vss  npn13G2  Nx={nx}
xqua      vcc   vcc    topa  vss  npn13G2  Nx={nx}
xqub      vcc   vcc    topb  vss  npn13G2  Nx={nx}
xmt       tail  ibias  vss   vss  sg13_lv_nmos  w=4u  l=0.5u  m={units}
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
.ends latch_clock_load

* ----------------------------------------------------------------------------
* slicer, master and slave
* ----------------------------------------------------------------------------
.subckt slicer_clock_load ckp ckn ibias vcc vss
xmaster   ckn  ckp  ibias  vcc  vss  latch_clock_load  units=10  nx=2
xslave    ckp  ckn  ibias  vcc  vss  latch_clock_load  units=12  nx=2
.ends slicer_clock_load

* ----------------------------------------------------------------------------
* cml_demux2, MS and MSM latches
* ----------------------------------------------------------------------------
.subckt demux_clock_load ckp ckn ibias vcc vss units=12 nx=1
xmsmaster  ckn  ckp  ibias  vcc  vss  latch_clock_load  units={units}  nx={nx}
xmsslave   ckp  ckn  ibias  vcc  vss  latch_clock_load  units={units}  nx={nx}
xmsmmaster ckn  ckp  ibias  vcc  vss  latch_clock_load  units={units}  nx={nx}
xmsmslave  ckp  ckn  ibias  vcc  vss  latch_clock_load  units={units}  nx={nx}
xmsmlast   ckn  ckp  ibias  vcc  vss  latch_clock_load  units={units}  nx={nx}
.ends demux_clock_load

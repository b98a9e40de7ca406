clk_buf_drive: 16 GHz clock buffer into four slicers and the first divider
* ============================================================================
* clk_buf_drive.sp   clk_buf levels, edges and delay under load
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

.include ../parts/clk_source.sp
.include ../parts/bench_bias.sp
.include ../../circuits/clock/clk_buf.sp
.include ../../circuits/clock/cml_div2.sp
.include clk_loads.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc      0  {vcc}
vvccbuf   vccbuf   0  {vcc}
vvdd      vdd      0  {vdd}
xbias     ibias  rcal  vdd  0  bench_bias
xmunit    ibias  ibias  0  0  sg13_lv_nmos  w=4u  l=0.5u
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
cdecouple ibias    0  2p

* ----------------------------------------------------------------------------
* clock in
* ----------------------------------------------------------------------------
xsource   cinp  cinn  0  clk_source  freq=16G  phase=20p  amplitude=0.3

* ----------------------------------------------------------------------------
* device under test and its load
* ----------------------------------------------------------------------------
xclk      cinp  cinn  ckp  ckn  ibias  vccbuf  0  clk_buf

xslicer1  ckp  ckn  ibias  vcc  0  slicer_clock_load
xslicer2  ckp  ckn  ibias  vcc  0  slicer_clock_load
xslicer3  ckp  ckn  ibias  vcc  0  slicer_clock_load
xslicer4  ckp  ckn  ibias  vcc  0  slicer_clock_load
* The divider takes the inverted clock.
xdiv      ckn  ckp  qp  qn  ibias  vcc  0  cml_div2  units=15
cwirep    ckp  0  40f    ; estimated wire load, five blocks apart
cwiren    ckn  0  40f    ; estimated wire load, five blocks apart

.ic v(xdiv.master_p)={vcc} v(xdiv.master_n)={vcc-0.3} v(qp)={vcc} v(qn)={vcc-0.3}

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* The emitters above an off clock transistor float at the operating point,
* so every node gets a 10 Gohm shunt to let it converge.
.options rshunt=1e10

.control
set num_threads=1
tran 0.5p 1.5n
let din  = v(cinp) - v(cinn)
let dout = v(ckp) - v(ckn)
let cm   = (v(ckp) + v(ckn))/2

* levels over the last eight cycles
meas tran ckp_high  max v(ckp)    from=1n to=1.5n
meas tran ckp_low   min v(ckp)    from=1n to=1.5n
meas tran ckn_high  max v(ckn)    from=1n to=1.5n
meas tran ckn_low   min v(ckn)    from=1n to=1.5n
meas tran out_cm    avg cm        from=1n to=1.5n
meas tran diff_high max dout      from=1n to=1.5n
meas tran diff_low  min dout      from=1n to=1.5n
meas tran icc       avg i(vvccbuf) from=1n to=1.5n

* delay, edges and duty
meas tran in_rise   when din=0  rise=17
meas tran out_rise  when dout=0 rise=17
meas tran in_fall   when din=0  fall=17
meas tran out_fall  when dout=0 fall=17
meas tran out_next  when dout=0 rise=18
let level20 = diff_low + 0.2*(diff_high - diff_low)
let level80 = diff_low + 0.8*(diff_high - diff_low)
meas tran t20       when dout=$&level20 rise=17
meas tran t80       when dout=$&level80 rise=17
meas tran f80       when dout=$&level80 fall=17
meas tran f20       when dout=$&level20 fall=17

let swing_mv      = (ckp_high - ckp_low)*1000
let cm_v          = out_cm
let delay_rise_ps = (out_rise - in_rise)*1e12
let delay_fall_ps = (out_fall - in_fall)*1e12
let edge_rise_ps  = (t80 - t20)*1e12
let edge_fall_ps  = (f20 - f80)*1e12
let duty_pct      = (out_fall - out_rise)/(out_next - out_rise)*100
let supply_ma     = -icc*1000
print swing_mv cm_v delay_rise_ps delay_fall_ps edge_rise_ps edge_fall_ps duty_pct supply_ma
.endc

.end

div_toggle: first divider and its buffer into the 8 GHz net
* ============================================================================
* div_toggle.sp   16 GHz divider toggle time with the real net load
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

.include ../parts/clk_source.sp
.include ../parts/bench_bias.sp
.include ../../circuits/clock/clk_buf.sp
.include ../../circuits/clock/cml_div2.sp
.include ../../circuits/clock/cml_clkbuf.sp
.include ../../circuits/deser/cml_demux2.sp
.include clk_loads.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc      0  {vcc}
vvccdiv   vccdiv   0  {vcc}
vvccbuf   vccbuf   0  {vcc}
vvdd      vdd      0  {vdd}
xbias     ibias  rcal  vdd  0  bench_bias
xmunit    ibias  ibias  0  0  sg13_lv_nmos  w=4u  l=0.5u
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
cdecouple ibias    0  2p

* ----------------------------------------------------------------------------
* 16 GHz clock and its net
* ----------------------------------------------------------------------------
xsource   cinp  cinn  0  clk_source  freq=16G  phase=20p  amplitude=0.3
xclk      cinp  cinn  ck16p  ck16n  ibias  vcc  0  clk_buf
xslicer1  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer2  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer3  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer4  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
cwire16p  ck16p  0  40f    ; estimated wire load
cwire16n  ck16n  0  40f    ; estimated wire load

* held data at level H into both demultiplexers
vdatap    datap    0  {vcc}
vdatan    datan    0  {vcc-0.3}

* ----------------------------------------------------------------------------
* divider on the falling 16 GHz edge, buffer and 8 GHz net
* ----------------------------------------------------------------------------
xdiv      ck16n  ck16p  qp  qn  ibias  vccdiv  0  cml_div2  units=15
xbuf      qp  qn  ck8p  ck8n  ibias  vccbuf  0  cml_clkbuf  units=20
xdemux1   datap  datan  ck8p  ck8n  d10p d10n d11p d11n  ibias  vcc  0  cml_demux2  unit=12
xdemux2   datap  datan  ck8p  ck8n  d20p d20n d21p d21n  ibias  vcc  0  cml_demux2  unit=12
xnext     ck8p  ck8n  q4p  q4n  ibias  vcc  0  cml_div2  units=10
cwire8p   ck8p  0  30f    ; estimated wire load
cwire8n   ck8n  0  30f    ; estimated wire load

.ic v(xdiv.master_p)={vcc} v(xdiv.master_n)={vcc-0.3} v(qp)={vcc} v(qn)={vcc-0.3}
.ic v(xnext.master_p)={vcc} v(xnext.master_n)={vcc-0.3} v(q4p)={vcc} v(q4n)={vcc-0.3}

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* The emitters above an off clock transistor float at the operating point,
* so every node gets a 10 Gohm shunt to let it converge. The held divider
* nodes let the operating point converge at 110 C without a warm start.
.options rshunt=1e10

.control
set num_threads=1
setplot const
let tranend = 0
tran 0.5p 1.6n
let tranend = time[length(time)-1]
if tranend < 1.5999e-9
  echo "div_toggle: transient failed, no figures"
  quit 1
end
let din   = v(cinp) - v(cinn)
let dclk  = v(ck16n) - v(ck16p)
let dq    = v(qp) - v(qn)
let d8    = v(ck8p) - v(ck8n)
let cm8   = (v(ck8p) + v(ck8n))/2

* one rising and one falling 8 GHz edge after settling
meas tran out_rise  when d8=0 rise=5
meas tran out_fall  when d8=0 fall=5
meas tran out_next  when d8=0 rise=6
meas tran out_half  when d8=0 fall=1 td=$&out_rise
let start_rise = out_rise - 62.5e-12
let start_fall = out_fall - 62.5e-12

* Each 8 GHz edge is traced back to the divider clock edge and the
* bench clock edge that caused it, each found in the one-period window
* before the edge.
meas tran clk_rise  when dclk=0 rise=1 td=$&start_rise
meas tran clk_fall  when dclk=0 rise=1 td=$&start_fall
meas tran in_rise   when din=0  fall=1 td=$&start_rise
meas tran in_fall   when din=0  fall=1 td=$&start_fall
meas tran q_rise    when dq=0   rise=1 td=$&clk_rise
meas tran q_fall    when dq=0   fall=1 td=$&clk_fall

* 8 GHz net levels
meas tran ck8_high  max v(ck8p)  from=0.85n to=1.6n
meas tran ck8_low   min v(ck8p)  from=0.85n to=1.6n
meas tran ck8_cm    avg cm8      from=0.85n to=1.6n
meas tran idiv      avg i(vvccdiv) from=0.85n to=1.6n
meas tran ibuf      avg i(vvccbuf) from=0.85n to=1.6n

let toggle_rise_ps    = (out_rise - clk_rise)*1e12
let toggle_fall_ps    = (out_fall - clk_fall)*1e12
let toggle_ps         = (toggle_rise_ps + toggle_fall_ps + abs(toggle_rise_ps - toggle_fall_ps))/2
let toggle_margin_ps  = 31.25 - toggle_ps
let latch_rise_ps     = (q_rise - clk_rise)*1e12
let latch_fall_ps     = (q_fall - clk_fall)*1e12
let latch_ps          = (latch_rise_ps + latch_fall_ps + abs(latch_rise_ps - latch_fall_ps))/2
let delay_rise_ps     = (out_rise - in_rise)*1e12
let delay_fall_ps     = (out_fall - in_fall)*1e12
let crossing_delay_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps))/2
let period_ps         = (out_next - out_rise)*1e12
let duty_pct          = (out_half - out_rise)/(out_next - out_rise)*100
let swing_mv          = (ck8_high - ck8_low)*1000
let divider_ma        = -idiv*1000
let buffer_ma         = -ibuf*1000
print toggle_ps toggle_margin_ps toggle_rise_ps toggle_fall_ps latch_ps
print crossing_delay_ps period_ps duty_pct swing_mv ck8_cm divider_ma buffer_ma
.endc

.end

clk_chain: 16 GHz clock through three dividers and buffers with their loads
* ============================================================================
* clk_chain.sp   divided clock nets, frequency, duty and delay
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
.include ../../circuits/deser/cml2cmos.sp
.include clk_loads.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc      0  {vcc}
vvccclk   vccclk   0  {vcc}
vvdd      vdd      0  {vdd}
xbias     ibias  rcal  vdd  0  bench_bias
xmunit    ibias  ibias  0  0  sg13_lv_nmos  w=4u  l=0.5u
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
cdecouple ibias    0  2p

* ----------------------------------------------------------------------------
* 16 GHz net
* ----------------------------------------------------------------------------
xsource   cinp  cinn  0  clk_source  freq=16G  phase=20p  amplitude=0.3
xclk      cinp  cinn  ck16p  ck16n  ibias  vccclk  0  clk_buf
xslicer1  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer2  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer3  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
xslicer4  ck16p  ck16n  ibias  vcc  0  slicer_clock_load
cwire16p  ck16p  0  40f    ; estimated wire load
cwire16n  ck16n  0  40f    ; estimated wire load

* ----------------------------------------------------------------------------
* 8 GHz net, divider on the falling 16 GHz edge
* ----------------------------------------------------------------------------
xdiv8     ck16n  ck16p  q8p  q8n  ibias  vccclk  0  cml_div2  units=15
xbuf8     q8p  q8n  ck8p  ck8n  ibias  vccclk  0  cml_clkbuf  units=20
xdemux8a  ck8p  ck8n  ibias  vcc  0  demux_clock_load  units=12
xdemux8b  ck8p  ck8n  ibias  vcc  0  demux_clock_load  units=12
cwire8p   ck8p  0  30f    ; estimated wire load
cwire8n   ck8n  0  30f    ; estimated wire load

* ----------------------------------------------------------------------------
* 4 GHz net
* ----------------------------------------------------------------------------
xdiv4     ck8p  ck8n  q4p  q4n  ibias  vccclk  0  cml_div2  units=10
xbuf4     q4p  q4n  ck4p  ck4n  ibias  vccclk  0  cml_clkbuf  units=10
xdemux4a  ck4p  ck4n  ibias  vcc  0  demux_clock_load  units=6
xdemux4b  ck4p  ck4n  ibias  vcc  0  demux_clock_load  units=6
xdemux4c  ck4p  ck4n  ibias  vcc  0  demux_clock_load  units=6
xdemux4d  ck4p  ck4n  ibias  vcc  0  demux_clock_load  units=6
cwire4p   ck4p  0  40f    ; estimated wire load
cwire4n   ck4n  0  40f    ; estimated wire load

* ----------------------------------------------------------------------------
* 2 GHz net
* ----------------------------------------------------------------------------
xdiv2     ck4p  ck4n  q2p  q2n  ibias  vccclk  0  cml_div2  units=5
xbuf2     q2p  q2n  ck2p  ck2n  ibias  vccclk  0  cml_clkbuf  units=5
xdemux2a  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2b  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2c  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2d  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2e  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2f  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2g  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2h  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
xdemux2m  ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=3
cwire2p   ck2p  0  60f    ; estimated wire load
cwire2n   ck2n  0  60f    ; estimated wire load

* The CMOS clock converter takes level H, so it hangs on the divider.
xtocmos   q2p  q2n  ck2cmos  ibias  vcc  vdd  0  cml2cmos
cwirecmos ck2cmos  0  10f  ; estimated wire load

.ic v(xdiv8.master_p)={vcc} v(xdiv8.master_n)={vcc-0.3} v(q8p)={vcc} v(q8n)={vcc-0.3}
.ic v(xdiv4.master_p)={vcc} v(xdiv4.master_n)={vcc-0.3} v(q4p)={vcc} v(q4n)={vcc-0.3}
.ic v(xdiv2.master_p)={vcc} v(xdiv2.master_n)={vcc-0.3} v(q2p)={vcc} v(q2n)={vcc-0.3}

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* The emitters above an off clock transistor float at the operating point,
* so every node gets a 10 Gohm shunt to let it converge.
.options rshunt=1e10

.control
set num_threads=1
setplot const
let tranend = 0
tran 1p 3n
let tranend = time[length(time)-1]
if tranend < 2.9999e-9
  echo "clk_chain: transient failed, no figures"
  quit 1
end
let din = v(cinp) - v(cinn)
let d8  = v(ck8p) - v(ck8n)
let d4  = v(ck4p) - v(ck4n)
let d2  = v(ck2p) - v(ck2n)
let cm8 = (v(ck8p) + v(ck8n))/2
let cm4 = (v(ck4p) + v(ck4n))/2
let cm2 = (v(ck2p) + v(ck2n))/2
let dcmos = v(ck2cmos) - 0.5*v(vdd)

* Every divided edge is traced back through the faster nets to the
* falling 16 GHz edge at the clk_buf pins. Each cause is the one edge in
* the window of one period of its net before the effect.

* 8 GHz net
meas tran r8      when d8=0 rise=1 td=2n
meas tran f8      when d8=0 fall=1 td=$&r8
meas tran n8      when d8=0 rise=1 td=$&f8
let w8r = r8 - 62.5e-12
let w8f = f8 - 62.5e-12
meas tran src8r   when din=0 fall=1 td=$&w8r
meas tran src8f   when din=0 fall=1 td=$&w8f
meas tran high8   max v(ck8p) from=2n to=3n
meas tran low8    min v(ck8p) from=2n to=3n
meas tran mid8    avg cm8     from=2n to=3n

* 4 GHz net, its divider toggles on the rising 8 GHz edge
meas tran r4      when d4=0 rise=1 td=2n
meas tran f4      when d4=0 fall=1 td=$&r4
meas tran n4      when d4=0 rise=1 td=$&f4
let w4r = r4 - 125e-12
let w4f = f4 - 125e-12
meas tran via4r   when d8=0 rise=1 td=$&w4r
meas tran via4f   when d8=0 rise=1 td=$&w4f
let w4rr = via4r - 62.5e-12
let w4ff = via4f - 62.5e-12
meas tran src4r   when din=0 fall=1 td=$&w4rr
meas tran src4f   when din=0 fall=1 td=$&w4ff
meas tran high4   max v(ck4p) from=2n to=3n
meas tran low4    min v(ck4p) from=2n to=3n
meas tran mid4    avg cm4     from=2n to=3n

* 2 GHz net, its divider toggles on the rising 4 GHz edge
meas tran r2      when d2=0 rise=1 td=2n
meas tran f2      when d2=0 fall=1 td=$&r2
meas tran n2      when d2=0 rise=1 td=1.5n
meas tran p2      when d2=0 rise=2 td=1.5n
let w2r = r2 - 250e-12
let w2f = f2 - 250e-12
meas tran via2r   when d4=0 rise=1 td=$&w2r
meas tran via2f   when d4=0 rise=1 td=$&w2f
let w2rr = via2r - 125e-12
let w2ff = via2f - 125e-12
meas tran via2rr  when d8=0 rise=1 td=$&w2rr
meas tran via2ff  when d8=0 rise=1 td=$&w2ff
let w2rrr = via2rr - 62.5e-12
let w2fff = via2ff - 62.5e-12
meas tran src2r   when din=0 fall=1 td=$&w2rrr
meas tran src2f   when din=0 fall=1 td=$&w2fff
meas tran high2   max v(ck2p) from=2n to=3n
meas tran low2    min v(ck2p) from=2n to=3n
meas tran mid2    avg cm2     from=2n to=3n
meas tran cmosr   when dcmos=0 rise=1 td=1.5n
meas tran cmosn   when dcmos=0 rise=2 td=1.5n

meas tran iclk    avg i(vvccclk) from=2n to=3n

* figures
let period8_ps      = (n8 - r8)*1e12
let duty8_pct       = (f8 - r8)/(n8 - r8)*100
let delay8_rise_ps  = (r8 - src8r)*1e12
let delay8_fall_ps  = (f8 - src8f)*1e12
let swing8_mv       = (high8 - low8)*1000
let period4_ps      = (n4 - r4)*1e12
let duty4_pct       = (f4 - r4)/(n4 - r4)*100
let delay4_rise_ps  = (r4 - src4r)*1e12
let delay4_fall_ps  = (f4 - src4f)*1e12
let swing4_mv       = (high4 - low4)*1000
let period2_ps      = (p2 - n2)*1e12
let duty2_pct       = (f2 - r2)/(p2 - n2)*100
let delay2_rise_ps  = (r2 - src2r)*1e12
let delay2_fall_ps  = (f2 - src2f)*1e12
let swing2_mv       = (high2 - low2)*1000
let period2cmos_ps  = (cmosn - cmosr)*1e12
let clock_tree_ma   = -iclk*1000
print period8_ps duty8_pct delay8_rise_ps delay8_fall_ps swing8_mv mid8
print period4_ps duty4_pct delay4_rise_ps delay4_fall_ps swing4_mv mid4
print period2_ps duty2_pct delay2_rise_ps delay2_fall_ps swing2_mv mid2
print period2cmos_ps clock_tree_ma
.endc

.end

startup: word clock from power-up with en low and no divider initial conditions
* ============================================================================
* startup.sp   clock chain and word clock from power-up
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

.include ../parts/bench_bias.sp
.include ../parts/clk_source.sp
.include ../../circuits/bias/rx_bias.sp
.include ../../circuits/clock/clk_buf.sp
.include ../../circuits/clock/cml_div2.sp
.include ../../circuits/clock/cml_clkbuf.sp
.include ../../circuits/deser/cml_demux2.sp
.include ../../circuits/deser/cml2cmos.sp
.include ../../circuits/deser/cmos_div2.sp
.include ../../circuits/deser/cmos_demux2.sp
.include clk_loads.sp

* ----------------------------------------------------------------------------
* supplies and reference, 0 to nominal in 10 ns
* ----------------------------------------------------------------------------
vvcc      vcc      0  pwl(0 0 10n {vcc})
vvdd      vdd      0  pwl(0 0 10n {vdd})

* The bench_bias current is sensed and copied with the supply ramp, so the
* reference arrives with the supplies and keeps the part's value.
xreference  reference  rcal  vdd  0  bench_bias
vsense      reference  0     dc 0
bramp       vdd  iref  i = i(vsense) * min(time/10n, 1)

* logic reset values
ven       en       0  dc 0

xbias     iref  en  vref  ib_clk  ib_data  ib_dac  vcc  vdd  0  rx_bias

* ----------------------------------------------------------------------------
* 16 GHz net
* ----------------------------------------------------------------------------
* The bench clock runs at its full level from t = 0, ahead of vcc, as a
* host clock may. Its common mode is set from the nominal vcc.
xsource   cinp  cinn  0  clk_source  freq=16G  phase=0  amplitude=0.3
xclk      cinp  cinn  ckp  ckn  ib_clk  vcc  0  clk_buf

* four slicer clock inputs, biased from the data branch as in the lane
xslicer1  ckp  ckn  ib_data  vcc  0  slicer_clock_load
xslicer2  ckp  ckn  ib_data  vcc  0  slicer_clock_load
xslicer3  ckp  ckn  ib_data  vcc  0  slicer_clock_load
xslicer4  ckp  ckn  ib_data  vcc  0  slicer_clock_load

* ----------------------------------------------------------------------------
* static level H for the demultiplexer data inputs
* ----------------------------------------------------------------------------
* highn sits 12 % below vcc (0.3 V at 2.5 V) and tracks the ramp.
rhighp    vcc    highp  100
rhightop  vcc    highn  300
rhighbot  highn  0      2.2k

* ----------------------------------------------------------------------------
* 8 GHz net, divider on the falling 16 GHz edge
* ----------------------------------------------------------------------------
xdiv8     ckn   ckp   c8qp  c8qn  ib_clk  vcc  0  cml_div2    units=15
xbuf8     c8qp  c8qn  c8p   c8n   ib_clk  vcc  0  cml_clkbuf  units=20
xmsb2     highp  highn  c8p  c8n  msb2_0p  msb2_0n  msb2_1p  msb2_1n  ib_data  vcc  0  cml_demux2  unit=12
xlsb2     highp  highn  c8p  c8n  lsb2_0p  lsb2_0n  lsb2_1p  lsb2_1n  ib_data  vcc  0  cml_demux2  unit=12

* ----------------------------------------------------------------------------
* 4 GHz net
* ----------------------------------------------------------------------------
xdiv4     c8p   c8n   c4qp  c4qn  ib_clk  vcc  0  cml_div2    units=10
xbuf4     c4qp  c4qn  c4p   c4n   ib_clk  vcc  0  cml_clkbuf  units=10
xmsb4_0   highp  highn  c4p  c4n  msb4_0p  msb4_0n  msb4_2p  msb4_2n  ib_data  vcc  0  cml_demux2  unit=6
xmsb4_1   highp  highn  c4p  c4n  msb4_1p  msb4_1n  msb4_3p  msb4_3n  ib_data  vcc  0  cml_demux2  unit=6
xlsb4_0   highp  highn  c4p  c4n  lsb4_0p  lsb4_0n  lsb4_2p  lsb4_2n  ib_data  vcc  0  cml_demux2  unit=6
xlsb4_1   highp  highn  c4p  c4n  lsb4_1p  lsb4_1n  lsb4_3p  lsb4_3n  ib_data  vcc  0  cml_demux2  unit=6

* ----------------------------------------------------------------------------
* 2 GHz net
* ----------------------------------------------------------------------------
xdiv2     c4p   c4n   c2qp  c2qn  ib_clk  vcc  0  cml_div2    units=5
xbuf2     c2qp  c2qn  c2p   c2n   ib_clk  vcc  0  cml_clkbuf  units=5
xmsb8_0   highp  highn  c2p  c2n  msb8_0p  msb8_0n  msb8_4p  msb8_4n  ib_data  vcc  0  cml_demux2  unit=3
xmsb8_1   highp  highn  c2p  c2n  msb8_1p  msb8_1n  msb8_5p  msb8_5n  ib_data  vcc  0  cml_demux2  unit=3
xmsb8_2   highp  highn  c2p  c2n  msb8_2p  msb8_2n  msb8_6p  msb8_6n  ib_data  vcc  0  cml_demux2  unit=3
xmsb8_3   highp  highn  c2p  c2n  msb8_3p  msb8_3n  msb8_7p  msb8_7n  ib_data  vcc  0  cml_demux2  unit=3
xlsb8_0   highp  highn  c2p  c2n  lsb8_0p  lsb8_0n  lsb8_4p  lsb8_4n  ib_data  vcc  0  cml_demux2  unit=3
xlsb8_1   highp  highn  c2p  c2n  lsb8_1p  lsb8_1n  lsb8_5p  lsb8_5n  ib_data  vcc  0  cml_demux2  unit=3
xlsb8_2   highp  highn  c2p  c2n  lsb8_2p  lsb8_2n  lsb8_6p  lsb8_6n  ib_data  vcc  0  cml_demux2  unit=3
xlsb8_3   highp  highn  c2p  c2n  lsb8_3p  lsb8_3n  lsb8_7p  lsb8_7n  ib_data  vcc  0  cml_demux2  unit=3
xmonitor  highp  highn  c2p  c2n  mon1_0p  mon1_0n  mon1_1p  mon1_1n  ib_data  vcc  0  cml_demux2  unit=3

* clock converter on the clock branch, connected as in the lane
xtocmos   c2qp  c2qn  clk2g  ib_clk  vcc  vdd  0  cml2cmos

* ----------------------------------------------------------------------------
* CMOS dividers to the word clock
* ----------------------------------------------------------------------------
xcdiv1g    clk2g    clk1g    vdd  0  cmos_div2  drive=2
xcdiv500m  clk1g    clk500m  vdd  0  cmos_div2  drive=3
xcdiv250m  clk500m  wordclk  vdd  0  cmos_div2  drive=5

* The lane hangs 17, 34 and 68 cmos_demux2 clock pins on these nets. One
* instance with m= stands for each group, data held low.
xload1g    0  clk1g    load1g_0    load1g_1    vdd  0  cmos_demux2  m=17
xload500m  0  clk500m  load500m_0  load500m_1  vdd  0  cmos_demux2  m=34
xload250m  0  wordclk  load250m_0  load250m_1  vdd  0  cmos_demux2  m=68

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* No initial condition is set on any divider, and uic skips the operating
* point, so every node starts at 0 V and each divider must start by itself.
.control
set num_threads=1
let tstop = 45n
save v(wordclk) v(clk2g) v(clk1g) v(clk500m) v(ib_clk) v(ib_data) v(vdd)
+    v(c8qp) v(c8qn) v(c4qp) v(c4qn) v(c2qp) v(c2qn) v(c2p) v(c2n)
tran 1p $&tstop 0 2p uic
rusage time

let vhalf = 0.5 * v(vdd)[length(v(vdd)) - 1]
let vlow  = 0.1 * v(vdd)[length(v(vdd)) - 1]
let vhigh = 0.9 * v(vdd)[length(v(vdd)) - 1]

* first full-swing edge
* A crossing of half vdd counts only if the word clock sits beyond the 10 %
* and 90 % levels 1 ns on either side, which rejects the supply ramp. A
* failed measurement keeps the neutral value set before it.
let first_rise = -1
let first_fall = -1
let k = 1
while k <= 60
  let crossing = -1
  meas tran crossing when v(wordclk)=$&vhalf rise=$&k
  if crossing < 0
    break
  end
  let before = crossing - 1n
  let after  = crossing + 1n
  let level_before = vhalf
  let level_after  = vhalf
  meas tran level_before find v(wordclk) at=$&before
  meas tran level_after  find v(wordclk) at=$&after
  if (level_before < vlow) & (level_after > vhigh)
    let first_rise = crossing
    break
  end
  let k = k + 1
end
let k = 1
while k <= 60
  let crossing = -1
  meas tran crossing when v(wordclk)=$&vhalf fall=$&k
  if crossing < 0
    break
  end
  let before = crossing - 1n
  let after  = crossing + 1n
  let level_before = vhalf
  let level_after  = vhalf
  meas tran level_before find v(wordclk) at=$&before
  meas tran level_after  find v(wordclk) at=$&after
  if (level_before > vhigh) & (level_after < vlow)
    let first_fall = crossing
    break
  end
  let k = k + 1
end
let word_clock_first_edge_ns = -1
if first_rise > 0
  let word_clock_first_edge_ns = first_rise * 1e9
end
if (first_fall > 0) & ((first_fall < first_rise) | (first_rise < 0))
  let word_clock_first_edge_ns = first_fall * 1e9
end

* frequency over the last 9 ns
let window = tstop - 9n
let count  = 0
let k = 1
while k <= 20
  let crossing = -1
  meas tran crossing when v(wordclk)=$&vhalf rise=$&k td=$&window
  if crossing < 0
    break
  end
  if k = 1
    let window_first = crossing
  end
  let window_last = crossing
  let count = k
  let k = k + 1
end
let word_clock_mhz = 0
if count >= 2
  let word_clock_mhz = (count - 1) / (window_last - window_first) * 1e-6
end

* bias nets, ib_data at its highest over the run
let settled = tstop - 1n
meas tran ib_clk_v   avg v(ib_clk)  from=$&settled to=$&tstop
meas tran ib_data_v  max v(ib_data) from=0 to=$&tstop

print word_clock_mhz word_clock_first_edge_ns ib_clk_v ib_data_v
.endc

.end

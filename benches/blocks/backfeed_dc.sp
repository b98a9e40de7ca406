backfeed_dc testbench, vcc into vccd with the deserialiser unpowered
* ============================================================================
* backfeed_dc.sp   back-feed from vcc into an unpowered vccd
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/bias/rx_bias.sp
.include ../../circuits/clock/clk_buf.sp
.include ../../circuits/clock/cml_clkbuf.sp
.include ../../circuits/clock/cml_div2.sp
.include ../../circuits/deser/cml2cmos.sp
.include ../../circuits/deser/cml_demux2.sp
.include ../../circuits/deser/cmos_demux2.sp
.include ../../circuits/deser/cmos_div2.sp
.include ../../circuits/deser/therm_dec.sp
.include ../../circuits/frontend/cm_shifter.sp
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/frontend/rx_frontend.sp
.include ../../circuits/frontend/rx_pad.sp
.include ../../circuits/frontend/rx_term.sp
.include ../../circuits/frontend/term_cal.sp
.include ../../circuits/slicer/slicer.sp
.include ../../circuits/slicer/th_dac.sp
.include ../../circuits/rx_lane.sp
.include ../parts/bench_bias.sp
.include ../parts/tx_driver.sp
.include ../parts/clk_source.sp

* vccd held at vccdset through rvccd: 1 mohm holds it, 1 Gohm leaves it open
.param vccdset = 0
.param rvccd   = 1m

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* Emitter nodes above switched-off pairs float at the operating point, as in
* the lane deck. A 10 Gohm shunt on every node holds them.
.option rshunt=1e10
Vvcc    vcc     0       {vcc}
Vvdd    vdd     0       {vdd}
Vvccd   vccds   0       {vccdset}
Rvccd   vccds   vccd    {rvccd}
* vddd follows vccd, so both deserialiser pins are down or up together
Evddd   vddd    0       vccds   0   {vdd/vcc}
Vbench  vbench  0       {vdd}
Xbench  iref    rcal    vbench  0   bench_bias
Ven     en      0       {vdd}
Vcal    cal     0       0

* ----------------------------------------------------------------------------
* stimulus, symbol +1 held and the 16 GHz clock
* ----------------------------------------------------------------------------
.subckt tx_pattern level vss
vlevel  level   vss     1
.ends tx_pattern
Xtx     padp    padn    0       tx_driver
Xck     cinp    cinn    0       clk_source

* termination code 8 (Gray 1100), no peaking, every DAC code 0
Vr0     r0      0       0
Vr1     r1      0       0
Vr2     r2      0       {vdd}
Vr3     r3      0       {vdd}
Vpk0    pk0     0       0
Vpk1    pk1     0       0
Vdu0 du0 0 0
Vdu1 du1 0 0
Vdu2 du2 0 0
Vdu3 du3 0 0
Vdu4 du4 0 0
Vdu5 du5 0 0
Vdu6 du6 0 0
Vdu7 du7 0 0
Vdu8 du8 0 0
Vdm0 dm0 0 0
Vdm1 dm1 0 0
Vdm2 dm2 0 0
Vdm3 dm3 0 0
Vdm4 dm4 0 0
Vdm5 dm5 0 0
Vdm6 dm6 0 0
Vdm7 dm7 0 0
Vdm8 dm8 0 0
Vdl0 dl0 0 0
Vdl1 dl1 0 0
Vdl2 dl2 0 0
Vdl3 dl3 0 0
Vdl4 dl4 0 0
Vdl5 dl5 0 0
Vdl6 dl6 0 0
Vdl7 dl7 0 0
Vdl8 dl8 0 0
Vdx0 dx0 0 0
Vdx1 dx1 0 0
Vdx2 dx2 0 0
Vdx3 dx3 0 0
Vdx4 dx4 0 0
Vdx5 dx5 0 0
Vdx6 dx6 0 0
Vdx7 dx7 0 0
Vdx8 dx8 0 0

* ----------------------------------------------------------------------------
* lane
* ----------------------------------------------------------------------------
Xlane   padp padn cinp cinn iref en cal pk0 pk1 r0 r1 r2 r3
+ du0 du1 du2 du3 du4 du5 du6 du7 du8 dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 dx0 dx1 dx2 dx3 dx4 dx5 dx6 dx7 dx8
+ cm_ok wordclk vcc vdd vccd vddd 0
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62 msb63
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15
+ lsb16 lsb17 lsb18 lsb19 lsb20 lsb21 lsb22 lsb23 lsb24 lsb25 lsb26 lsb27 lsb28 lsb29 lsb30 lsb31
+ lsb32 lsb33 lsb34 lsb35 lsb36 lsb37 lsb38 lsb39 lsb40 lsb41 lsb42 lsb43 lsb44 lsb45 lsb46 lsb47
+ lsb48 lsb49 lsb50 lsb51 lsb52 lsb53 lsb54 lsb55 lsb56 lsb57 lsb58 lsb59 lsb60 lsb61 lsb62 lsb63
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7
+ rx_lane

.option klu

.control
set num_threads=1
set runtemp = $temp
let sweepstep = ($runtemp - 26)/2
set sweeppoints = 3
if abs($runtemp - 26) < 1.5
  let sweepstep = $runtemp - 26
  set sweeppoints = 2
end
option temp=26

* ----------------------------------------------------------------------------
* operating point: vccd held at 0 V, vccd open
* ----------------------------------------------------------------------------
* npn13G2 has no direct operating point above about 65 C in ngspice, so each
* case sweeps the temperature from 26 C to the run's own in two steps,
* which binary arithmetic holds exactly, and reads the last point. Every
* point starts from the one before it, and the circuit is set to 26 C
* first, because a sweep from the deck's .temp starts there. The last point is also written as
* .ic lines for the transient of that case, whose deck is written before
* either is loaded, because a reset reloads the last deck read.
* Figures also go to backfeed_figures, so that they survive a transient
* stopped by hand.
set cases = ( held open )
echo "* backfeed_dc at $runtemp C" > backfeed_figures
setplot const
let k = 0
foreach case $cases
  setplot const
  if k = 1
    alterparam rvccd = 1e9
    reset
  end
  setplot const

  * Every crossing from vcc into vccd ends at an HBT base. The base current
  * of one device of each kind stands for that crossing.
  save all
  save @q.xlane.xdec.xq1p.qnpn13g2[ib] @q.xlane.xdec.xq1n.qnpn13g2[ib]
  save @q.xlane.xdec.xqu1.qnpn13g2[ib] @q.xlane.xdec.xqu2.qnpn13g2[ib]
  save @q.xlane.xmon.xqat1.qnpn13g2[ib] @q.xlane.xmon.xqat2.qnpn13g2[ib]
  save @q.xlane.xmsb2_0.xqac1.qnpn13g2[ib] @q.xlane.xmsb2_0.xqac2.qnpn13g2[ib]
  save @q.xlane.xmsb4_0.xqac1.qnpn13g2[ib] @q.xlane.xmsb4_0.xqac2.qnpn13g2[ib]
  save @q.xlane.xmsb8_0.xqac1.qnpn13g2[ib] @q.xlane.xmsb8_0.xqac2.qnpn13g2[ib]
  dc temp 26 $runtemp $&sweepstep
  set swept = 0
  let points = length(v(vccd))
  let last = points - 1
  if points > $sweeppoints - 1
    if v(xlane.t1p)[last] > 1
      set swept = 1
    end
  end
  if $swept = 0
    echo "backfeed_dc: $case temperature sweep stopped short, no figures"
    quit 1
  end
  let ivccd = i(vvccd)[last]*1e3
  let vopen = v(vccd)[last]
  let icc = -i(vvcc)[last]*1e3
  let b1 = @q.xlane.xdec.xq1p.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xdec.xq1n.qnpn13g2[ib]*1e3
  let ib_t1 = max(b1[last], b2[last])
  let b1 = @q.xlane.xdec.xqu1.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xdec.xqu2.qnpn13g2[ib]*1e3
  let ib_t3 = max(b1[last], b2[last])
  let b1 = @q.xlane.xmon.xqat1.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xmon.xqat2.qnpn13g2[ib]*1e3
  let ib_mx = max(b1[last], b2[last])
  let b1 = @q.xlane.xmsb2_0.xqac1.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xmsb2_0.xqac2.qnpn13g2[ib]*1e3
  let ib_c8 = max(b1[last], b2[last])
  let b1 = @q.xlane.xmsb4_0.xqac1.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xmsb4_0.xqac2.qnpn13g2[ib]*1e3
  let ib_c4 = max(b1[last], b2[last])
  let b1 = @q.xlane.xmsb8_0.xqac1.qnpn13g2[ib]*1e3
  let b2 = @q.xlane.xmsb8_0.xqac2.qnpn13g2[ib]*1e3
  let ib_c2 = max(b1[last], b2[last])
  echo "vccd_v_$case = $&vopen"
  echo "vccd_v_$case = $&vopen" >> backfeed_figures
  echo "vccd_backfeed_ma_$case = $&ivccd"
  echo "vccd_backfeed_ma_$case = $&ivccd" >> backfeed_figures
  echo "vcc_current_ma_$case = $&icc"
  echo "vcc_current_ma_$case = $&icc" >> backfeed_figures
  echo "follower_base_ma_$case = $&ib_t1"
  echo "follower_base_ma_$case = $&ib_t1" >> backfeed_figures
  echo "decoder_pair_base_ma_$case = $&ib_t3"
  echo "decoder_pair_base_ma_$case = $&ib_t3" >> backfeed_figures
  echo "monitor_pair_base_ma_$case = $&ib_mx"
  echo "monitor_pair_base_ma_$case = $&ib_mx" >> backfeed_figures
  echo "clock_8g_base_ma_$case = $&ib_c8"
  echo "clock_8g_base_ma_$case = $&ib_c8" >> backfeed_figures
  echo "clock_4g_base_ma_$case = $&ib_c4"
  echo "clock_4g_base_ma_$case = $&ib_c4" >> backfeed_figures
  echo "clock_2g_base_ma_$case = $&ib_c2"
  echo "clock_2g_base_ma_$case = $&ib_c2" >> backfeed_figures
  let lt1 = v(xlane.t1p)[last]
  let lt3 = v(xlane.t3p)[last]
  let lmx = v(xlane.mxp)[last]
  let lc8 = v(xlane.c8p)[last]
  echo "slicer_t1_level_v_$case = $&lt1"
  echo "slicer_t1_level_v_$case = $&lt1" >> backfeed_figures
  echo "slicer_t3_level_v_$case = $&lt3"
  echo "slicer_t3_level_v_$case = $&lt3" >> backfeed_figures
  echo "slicer_mon_level_v_$case = $&lmx"
  echo "slicer_mon_level_v_$case = $&lmx" >> backfeed_figures
  echo "clock_8g_level_v_$case = $&lc8"
  echo "clock_8g_level_v_$case = $&lc8" >> backfeed_figures
  wrnodev backfeed_start_$case
  listing runnable > backfeed_expanded_$case
  echo "* backfeed_dc $case at $runtemp C" > backfeed_deck_$case
  echo ".temp $runtemp" >> backfeed_deck_$case
  echo ".include backfeed_start_$case" >> backfeed_deck_$case
  echo ".include backfeed_expanded_$case" >> backfeed_deck_$case
  setplot const
  let k = k + 1
end

* ----------------------------------------------------------------------------
* driver swing with the clock running
* ----------------------------------------------------------------------------
* In DC every latch rests at its balance point, so the slicers' and the
* dividers' outputs carry no difference. A 1 ns transient from the operating
* point lets them decide. A data swing is the difference over the last
* 0.2 ns, a clock swing half the peak-to-peak difference over the last 0.5 ns.
foreach case $cases
  source backfeed_deck_$case
  setplot const
  let tranend = 0
  tran 2p 1n
  let tranend = time[length(time)-1]
  if tranend < 0.999e-9
    echo "backfeed_dc: transient of $case failed, no figures"
    quit 1
  end
  let dt1 = v(xlane.t1p) - v(xlane.t1n)
  let dt2 = v(xlane.t2p) - v(xlane.t2n)
  let dt3 = v(xlane.t3p) - v(xlane.t3n)
  let dmx = v(xlane.mxp) - v(xlane.mxn)
  let dc8 = v(xlane.c8p) - v(xlane.c8n)
  let dc4 = v(xlane.c4p) - v(xlane.c4n)
  let dc2 = v(xlane.c2p) - v(xlane.c2n)
  meas tran sw_t1 avg dt1 from=0.8n to=1n
  meas tran sw_t2 avg dt2 from=0.8n to=1n
  meas tran sw_t3 avg dt3 from=0.8n to=1n
  meas tran sw_mx avg dmx from=0.8n to=1n
  meas tran sw_c8 pp dc8 from=0.5n to=1n
  meas tran sw_c4 pp dc4 from=0.5n to=1n
  meas tran sw_c2 pp dc2 from=0.5n to=1n
  meas tran vccd_end avg v(vccd) from=0.8n to=1n
  let sw_t1 = abs(sw_t1)*1e3
  let sw_t2 = abs(sw_t2)*1e3
  let sw_t3 = abs(sw_t3)*1e3
  let sw_mx = abs(sw_mx)*1e3
  let sw_c8 = sw_c8*500
  let sw_c4 = sw_c4*500
  let sw_c2 = sw_c2*500
  echo "slicer_t1_swing_mv_$case = $&sw_t1"
  echo "slicer_t1_swing_mv_$case = $&sw_t1" >> backfeed_figures
  echo "slicer_t2_swing_mv_$case = $&sw_t2"
  echo "slicer_t2_swing_mv_$case = $&sw_t2" >> backfeed_figures
  echo "slicer_t3_swing_mv_$case = $&sw_t3"
  echo "slicer_t3_swing_mv_$case = $&sw_t3" >> backfeed_figures
  echo "slicer_mon_swing_mv_$case = $&sw_mx"
  echo "slicer_mon_swing_mv_$case = $&sw_mx" >> backfeed_figures
  echo "clock_8g_swing_mv_$case = $&sw_c8"
  echo "clock_8g_swing_mv_$case = $&sw_c8" >> backfeed_figures
  echo "clock_4g_swing_mv_$case = $&sw_c4"
  echo "clock_4g_swing_mv_$case = $&sw_c4" >> backfeed_figures
  echo "clock_2g_swing_mv_$case = $&sw_c2"
  echo "clock_2g_swing_mv_$case = $&sw_c2" >> backfeed_figures
  echo "vccd_tran_v_$case = $&vccd_end"
  echo "vccd_tran_v_$case = $&vccd_end" >> backfeed_figures
end
rusage cputime
.endc
.end

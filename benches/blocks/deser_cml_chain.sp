deser_cml_chain: Gray decoder, CML 1:8 of the LSB and CMOS conversion on the divided clocks
* ============================================================================
* deser_cml_chain.sp   decoder, CML 1:8 and CMOS conversion of one bit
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
.include ../../circuits/deser/therm_dec.sp
.include ../../circuits/deser/cml_demux2.sp
.include ../../circuits/deser/cml2cmos.sp
.include clk_loads.sp

.param shift=0

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
vvcc      vcc      0  {vcc}
vvccdec   vccdec   0  {vcc}
vvccdmx   vccdmx   0  {vcc}
vvcccmos  vcccmos  0  {vcc}
vvdd      vdd      0  {vdd}
vvddcmos  vddcmos  0  {vdd}
xbias     ibias  rcal  vdd  0  bench_bias
xmunit    ibias  ibias  0  0  sg13_lv_nmos  w=4u  l=0.5u
+         as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
cdecouple ibias    0  2p

* ----------------------------------------------------------------------------
* 16 GHz clock and the slicer clock loads
* ----------------------------------------------------------------------------
xsource   cinp  cinn  0  clk_source  freq=16G  phase=20p  amplitude=0.3
xclk      cinp  cinn  ck16p  ck16n  ibias  vcc  0  clk_buf
* Loads of equal device area stand in for several identical clock inputs, to
* keep the run short.
xslicersm ck16n  ck16p  ibias  vcc  0  latch_clock_load  units=40  nx=8
xslicerss ck16p  ck16n  ibias  vcc  0  latch_clock_load  units=48  nx=8
cwire16p  ck16p  0  40f    ; estimated wire load
cwire16n  ck16n  0  40f    ; estimated wire load

* ----------------------------------------------------------------------------
* slicer-like thermometer outputs, level H, 50 ohm, 15 ps edges
* ----------------------------------------------------------------------------
* PRBS7 (seed 127) in Gray PAM4 symbols. With shift = 0 each edge centre sits
* 20 ps after the rising 16 GHz crossing at the clk_buf output, the slicer
* clock to output budget. A positive shift delays the data.
Vt1p   st1p   0  PWL(0.00p {vcc-0.3} 224.00p {vcc-0.3} 239.00p {vcc} 286.50p {vcc} 301.50p {vcc-0.3} 411.50p {vcc-0.3} 426.50p {vcc} 474.00p {vcc} 489.00p {vcc-0.3} 599.00p {vcc-0.3} 614.00p {vcc} 724.00p {vcc} 739.00p {vcc-0.3} 786.50p {vcc-0.3} 801.50p {vcc} 911.50p {vcc} 926.50p {vcc-0.3} 974.00p {vcc-0.3} 989.00p {vcc} 1036.50p {vcc} 1051.50p {vcc-0.3} 1099.00p {vcc-0.3} 1114.00p {vcc} 1224.00p {vcc} 1239.00p {vcc-0.3} 1286.50p {vcc-0.3} 1301.50p {vcc} 1786.50p {vcc} 1801.50p {vcc-0.3} 1911.50p {vcc-0.3} 1926.50p {vcc} 2036.50p {vcc} 2051.50p {vcc-0.3} 2099.00p {vcc-0.3} 2114.00p {vcc} 2224.00p {vcc} 2239.00p {vcc-0.3} 2286.50p {vcc-0.3} 2301.50p {vcc} 2849.00p {vcc} 2864.00p {vcc-0.3} 2911.50p {vcc-0.3} 2926.50p {vcc} 3411.50p {vcc} 3426.50p {vcc-0.3} 3474.00p {vcc-0.3} 3489.00p {vcc} 3536.50p {vcc} 3551.50p {vcc-0.3} 3599.00p {vcc-0.3} 3614.00p {vcc} 4036.50p {vcc} 4051.50p {vcc-0.3} 4161.50p {vcc-0.3} 4176.50p {vcc} 4224.00p {vcc} 4239.00p {vcc-0.3} 4349.00p {vcc-0.3} 4364.00p {vcc} 4474.00p {vcc} 4489.00p {vcc-0.3} 4536.50p {vcc-0.3} 4551.50p {vcc} 4661.50p {vcc} 4676.50p {vcc-0.3} 4724.00p {vcc-0.3} 4739.00p {vcc} 4974.00p {vcc} 4989.00p {vcc-0.3} 5036.50p {vcc-0.3} 5051.50p {vcc} 5474.00p {vcc} 5489.00p {vcc-0.3} 5536.50p {vcc-0.3} 5551.50p {vcc} 5786.50p {vcc} 5801.50p {vcc-0.3} 5849.00p {vcc-0.3} 5864.00p {vcc} 5974.00p {vcc} 5989.00p {vcc-0.3}) td={15p+shift}
Vt1n   st1n   0  PWL(0.00p {vcc} 224.00p {vcc} 239.00p {vcc-0.3} 286.50p {vcc-0.3} 301.50p {vcc} 411.50p {vcc} 426.50p {vcc-0.3} 474.00p {vcc-0.3} 489.00p {vcc} 599.00p {vcc} 614.00p {vcc-0.3} 724.00p {vcc-0.3} 739.00p {vcc} 786.50p {vcc} 801.50p {vcc-0.3} 911.50p {vcc-0.3} 926.50p {vcc} 974.00p {vcc} 989.00p {vcc-0.3} 1036.50p {vcc-0.3} 1051.50p {vcc} 1099.00p {vcc} 1114.00p {vcc-0.3} 1224.00p {vcc-0.3} 1239.00p {vcc} 1286.50p {vcc} 1301.50p {vcc-0.3} 1786.50p {vcc-0.3} 1801.50p {vcc} 1911.50p {vcc} 1926.50p {vcc-0.3} 2036.50p {vcc-0.3} 2051.50p {vcc} 2099.00p {vcc} 2114.00p {vcc-0.3} 2224.00p {vcc-0.3} 2239.00p {vcc} 2286.50p {vcc} 2301.50p {vcc-0.3} 2849.00p {vcc-0.3} 2864.00p {vcc} 2911.50p {vcc} 2926.50p {vcc-0.3} 3411.50p {vcc-0.3} 3426.50p {vcc} 3474.00p {vcc} 3489.00p {vcc-0.3} 3536.50p {vcc-0.3} 3551.50p {vcc} 3599.00p {vcc} 3614.00p {vcc-0.3} 4036.50p {vcc-0.3} 4051.50p {vcc} 4161.50p {vcc} 4176.50p {vcc-0.3} 4224.00p {vcc-0.3} 4239.00p {vcc} 4349.00p {vcc} 4364.00p {vcc-0.3} 4474.00p {vcc-0.3} 4489.00p {vcc} 4536.50p {vcc} 4551.50p {vcc-0.3} 4661.50p {vcc-0.3} 4676.50p {vcc} 4724.00p {vcc} 4739.00p {vcc-0.3} 4974.00p {vcc-0.3} 4989.00p {vcc} 5036.50p {vcc} 5051.50p {vcc-0.3} 5474.00p {vcc-0.3} 5489.00p {vcc} 5536.50p {vcc} 5551.50p {vcc-0.3} 5786.50p {vcc-0.3} 5801.50p {vcc} 5849.00p {vcc} 5864.00p {vcc-0.3} 5974.00p {vcc-0.3} 5989.00p {vcc}) td={15p+shift}
Vt2p   st2p   0  PWL(0.00p {vcc-0.3} 224.00p {vcc-0.3} 239.00p {vcc} 286.50p {vcc} 301.50p {vcc-0.3} 411.50p {vcc-0.3} 426.50p {vcc} 474.00p {vcc} 489.00p {vcc-0.3} 599.00p {vcc-0.3} 614.00p {vcc} 724.00p {vcc} 739.00p {vcc-0.3} 786.50p {vcc-0.3} 801.50p {vcc} 911.50p {vcc} 926.50p {vcc-0.3} 974.00p {vcc-0.3} 989.00p {vcc} 1036.50p {vcc} 1051.50p {vcc-0.3} 1099.00p {vcc-0.3} 1114.00p {vcc} 1224.00p {vcc} 1239.00p {vcc-0.3} 1286.50p {vcc-0.3} 1301.50p {vcc} 1536.50p {vcc} 1551.50p {vcc-0.3} 1599.00p {vcc-0.3} 1614.00p {vcc} 1724.00p {vcc} 1739.00p {vcc-0.3} 1911.50p {vcc-0.3} 1926.50p {vcc} 2036.50p {vcc} 2051.50p {vcc-0.3} 2099.00p {vcc-0.3} 2114.00p {vcc} 2161.50p {vcc} 2176.50p {vcc-0.3} 2286.50p {vcc-0.3} 2301.50p {vcc} 2349.00p {vcc} 2364.00p {vcc-0.3} 2411.50p {vcc-0.3} 2426.50p {vcc} 2599.00p {vcc} 2614.00p {vcc-0.3} 2661.50p {vcc-0.3} 2676.50p {vcc} 2849.00p {vcc} 2864.00p {vcc-0.3} 2974.00p {vcc-0.3} 2989.00p {vcc} 3099.00p {vcc} 3114.00p {vcc-0.3} 3224.00p {vcc-0.3} 3239.00p {vcc} 3286.50p {vcc} 3301.50p {vcc-0.3} 3349.00p {vcc-0.3} 3364.00p {vcc} 3411.50p {vcc} 3426.50p {vcc-0.3} 3474.00p {vcc-0.3} 3489.00p {vcc} 3536.50p {vcc} 3551.50p {vcc-0.3} 3599.00p {vcc-0.3} 3614.00p {vcc} 4036.50p {vcc} 4051.50p {vcc-0.3} 4411.50p {vcc-0.3} 4426.50p {vcc} 4474.00p {vcc} 4489.00p {vcc-0.3} 4786.50p {vcc-0.3} 4801.50p {vcc} 4911.50p {vcc} 4926.50p {vcc-0.3} 5161.50p {vcc-0.3} 5176.50p {vcc} 5224.00p {vcc} 5239.00p {vcc-0.3} 5286.50p {vcc-0.3} 5301.50p {vcc} 5349.00p {vcc} 5364.00p {vcc-0.3} 5536.50p {vcc-0.3} 5551.50p {vcc} 5786.50p {vcc} 5801.50p {vcc-0.3} 5911.50p {vcc-0.3} 5926.50p {vcc} 5974.00p {vcc} 5989.00p {vcc-0.3}) td={15p+shift}
Vt2n   st2n   0  PWL(0.00p {vcc} 224.00p {vcc} 239.00p {vcc-0.3} 286.50p {vcc-0.3} 301.50p {vcc} 411.50p {vcc} 426.50p {vcc-0.3} 474.00p {vcc-0.3} 489.00p {vcc} 599.00p {vcc} 614.00p {vcc-0.3} 724.00p {vcc-0.3} 739.00p {vcc} 786.50p {vcc} 801.50p {vcc-0.3} 911.50p {vcc-0.3} 926.50p {vcc} 974.00p {vcc} 989.00p {vcc-0.3} 1036.50p {vcc-0.3} 1051.50p {vcc} 1099.00p {vcc} 1114.00p {vcc-0.3} 1224.00p {vcc-0.3} 1239.00p {vcc} 1286.50p {vcc} 1301.50p {vcc-0.3} 1536.50p {vcc-0.3} 1551.50p {vcc} 1599.00p {vcc} 1614.00p {vcc-0.3} 1724.00p {vcc-0.3} 1739.00p {vcc} 1911.50p {vcc} 1926.50p {vcc-0.3} 2036.50p {vcc-0.3} 2051.50p {vcc} 2099.00p {vcc} 2114.00p {vcc-0.3} 2161.50p {vcc-0.3} 2176.50p {vcc} 2286.50p {vcc} 2301.50p {vcc-0.3} 2349.00p {vcc-0.3} 2364.00p {vcc} 2411.50p {vcc} 2426.50p {vcc-0.3} 2599.00p {vcc-0.3} 2614.00p {vcc} 2661.50p {vcc} 2676.50p {vcc-0.3} 2849.00p {vcc-0.3} 2864.00p {vcc} 2974.00p {vcc} 2989.00p {vcc-0.3} 3099.00p {vcc-0.3} 3114.00p {vcc} 3224.00p {vcc} 3239.00p {vcc-0.3} 3286.50p {vcc-0.3} 3301.50p {vcc} 3349.00p {vcc} 3364.00p {vcc-0.3} 3411.50p {vcc-0.3} 3426.50p {vcc} 3474.00p {vcc} 3489.00p {vcc-0.3} 3536.50p {vcc-0.3} 3551.50p {vcc} 3599.00p {vcc} 3614.00p {vcc-0.3} 4036.50p {vcc-0.3} 4051.50p {vcc} 4411.50p {vcc} 4426.50p {vcc-0.3} 4474.00p {vcc-0.3} 4489.00p {vcc} 4786.50p {vcc} 4801.50p {vcc-0.3} 4911.50p {vcc-0.3} 4926.50p {vcc} 5161.50p {vcc} 5176.50p {vcc-0.3} 5224.00p {vcc-0.3} 5239.00p {vcc} 5286.50p {vcc} 5301.50p {vcc-0.3} 5349.00p {vcc-0.3} 5364.00p {vcc} 5536.50p {vcc} 5551.50p {vcc-0.3} 5786.50p {vcc-0.3} 5801.50p {vcc} 5911.50p {vcc} 5926.50p {vcc-0.3} 5974.00p {vcc-0.3} 5989.00p {vcc}) td={15p+shift}
Vt3p   st3p   0  PWL(0.00p {vcc-0.3} 224.00p {vcc-0.3} 239.00p {vcc} 286.50p {vcc} 301.50p {vcc-0.3} 599.00p {vcc-0.3} 614.00p {vcc} 724.00p {vcc} 739.00p {vcc-0.3} 974.00p {vcc-0.3} 989.00p {vcc} 1036.50p {vcc} 1051.50p {vcc-0.3} 1099.00p {vcc-0.3} 1114.00p {vcc} 1161.50p {vcc} 1176.50p {vcc-0.3} 1349.00p {vcc-0.3} 1364.00p {vcc} 1536.50p {vcc} 1551.50p {vcc-0.3} 1974.00p {vcc-0.3} 1989.00p {vcc} 2036.50p {vcc} 2051.50p {vcc-0.3} 2099.00p {vcc-0.3} 2114.00p {vcc} 2161.50p {vcc} 2176.50p {vcc-0.3} 2411.50p {vcc-0.3} 2426.50p {vcc} 2536.50p {vcc} 2551.50p {vcc-0.3} 2724.00p {vcc-0.3} 2739.00p {vcc} 2786.50p {vcc} 2801.50p {vcc-0.3} 2974.00p {vcc-0.3} 2989.00p {vcc} 3099.00p {vcc} 3114.00p {vcc-0.3} 3599.00p {vcc-0.3} 3614.00p {vcc} 3786.50p {vcc} 3801.50p {vcc-0.3} 3974.00p {vcc-0.3} 3989.00p {vcc} 4036.50p {vcc} 4051.50p {vcc-0.3} 4411.50p {vcc-0.3} 4426.50p {vcc} 4474.00p {vcc} 4489.00p {vcc-0.3} 4849.00p {vcc-0.3} 4864.00p {vcc} 4911.50p {vcc} 4926.50p {vcc-0.3} 5161.50p {vcc-0.3} 5176.50p {vcc} 5224.00p {vcc} 5239.00p {vcc-0.3} 5661.50p {vcc-0.3} 5676.50p {vcc} 5786.50p {vcc} 5801.50p {vcc-0.3}) td={15p+shift}
Vt3n   st3n   0  PWL(0.00p {vcc} 224.00p {vcc} 239.00p {vcc-0.3} 286.50p {vcc-0.3} 301.50p {vcc} 599.00p {vcc} 614.00p {vcc-0.3} 724.00p {vcc-0.3} 739.00p {vcc} 974.00p {vcc} 989.00p {vcc-0.3} 1036.50p {vcc-0.3} 1051.50p {vcc} 1099.00p {vcc} 1114.00p {vcc-0.3} 1161.50p {vcc-0.3} 1176.50p {vcc} 1349.00p {vcc} 1364.00p {vcc-0.3} 1536.50p {vcc-0.3} 1551.50p {vcc} 1974.00p {vcc} 1989.00p {vcc-0.3} 2036.50p {vcc-0.3} 2051.50p {vcc} 2099.00p {vcc} 2114.00p {vcc-0.3} 2161.50p {vcc-0.3} 2176.50p {vcc} 2411.50p {vcc} 2426.50p {vcc-0.3} 2536.50p {vcc-0.3} 2551.50p {vcc} 2724.00p {vcc} 2739.00p {vcc-0.3} 2786.50p {vcc-0.3} 2801.50p {vcc} 2974.00p {vcc} 2989.00p {vcc-0.3} 3099.00p {vcc-0.3} 3114.00p {vcc} 3599.00p {vcc} 3614.00p {vcc-0.3} 3786.50p {vcc-0.3} 3801.50p {vcc} 3974.00p {vcc} 3989.00p {vcc-0.3} 4036.50p {vcc-0.3} 4051.50p {vcc} 4411.50p {vcc} 4426.50p {vcc-0.3} 4474.00p {vcc-0.3} 4489.00p {vcc} 4849.00p {vcc} 4864.00p {vcc-0.3} 4911.50p {vcc-0.3} 4926.50p {vcc} 5161.50p {vcc} 5176.50p {vcc-0.3} 5224.00p {vcc-0.3} 5239.00p {vcc} 5661.50p {vcc} 5676.50p {vcc-0.3} 5786.50p {vcc-0.3} 5801.50p {vcc}) td={15p+shift}
rt1p      st1p  t1p  50
rt1n      st1n  t1n  50
rt2p      st2p  t2p  50
rt2n      st2n  t2n  50
rt3p      st3p  t3p  50
rt3n      st3n  t3n  50

* ----------------------------------------------------------------------------
* decoder
* ----------------------------------------------------------------------------
xdec      t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vccdec 0  therm_dec

* ----------------------------------------------------------------------------
* 8 GHz net and stage, divider on the falling 16 GHz edge
* ----------------------------------------------------------------------------
xdiv8     ck16n  ck16p  q8p  q8n  ibias  vcc  0  cml_div2  units=15
xbuf8     q8p  q8n  ck8p  ck8n  ibias  vcc  0  cml_clkbuf  units=20
cwire8p   ck8p  0  30f     ; estimated wire load
cwire8n   ck8n  0  30f     ; estimated wire load
xl8       lsbp lsbn ck8p ck8n a0p a0n a1p a1n ibias vccdmx 0  cml_demux2 unit=12
xm8       msbp msbn ck8p ck8n m0p m0n m1p m1n ibias vcc    0  cml_demux2 unit=12

* ----------------------------------------------------------------------------
* 4 GHz net and stages, the MSB pair as clock load only
* ----------------------------------------------------------------------------
xdiv4     ck8p  ck8n  q4p  q4n  ibias  vcc  0  cml_div2  units=10
xbuf4     q4p  q4n  ck4p  ck4n  ibias  vcc  0  cml_clkbuf  units=10
cwire4p   ck4p  0  40f     ; estimated wire load
cwire4n   ck4n  0  40f     ; estimated wire load
xl40      a0p a0n ck4p ck4n b00p b00n b01p b01n ibias vccdmx 0  cml_demux2 unit=6
xl41      a1p a1n ck4p ck4n b10p b10n b11p b11n ibias vccdmx 0  cml_demux2 unit=6
xmsb4     ck4p  ck4n  ibias  vcc  0  demux_clock_load  units=12  nx=2

* ----------------------------------------------------------------------------
* 2 GHz net and stages, MSB and monitor stages as clock loads only
* ----------------------------------------------------------------------------
xdiv2     ck4p  ck4n  q2p  q2n  ibias  vcc  0  cml_div2  units=5
xbuf2     q2p  q2n  ck2p  ck2n  ibias  vcc  0  cml_clkbuf  units=5
cwire2p   ck2p  0  60f     ; estimated wire load
cwire2n   ck2n  0  60f     ; estimated wire load
xl200     b00p b00n ck2p ck2n c000p c000n c001p c001n ibias vccdmx 0  cml_demux2 unit=3
xl201     b01p b01n ck2p ck2n c010p c010n c011p c011n ibias vccdmx 0  cml_demux2 unit=3
xl210     b10p b10n ck2p ck2n c100p c100n c101p c101n ibias vccdmx 0  cml_demux2 unit=3
xl211     b11p b11n ck2p ck2n c110p c110n c111p c111n ibias vccdmx 0  cml_demux2 unit=3
xmsb2     ck2p  ck2n  ibias  vcc  0  demux_clock_load  units=15  nx=5

* ----------------------------------------------------------------------------
* CMOS conversion, outputs named by symbol order
* ----------------------------------------------------------------------------
* Symbol j of each group of eight leaves on out<j>, j = first + 2 x second
* + 4 x third stage output index, because d0 carries the earlier symbol.
xc0       c000p c000n out0 ibias vcccmos vddcmos 0  cml2cmos
xc4       c001p c001n out4 ibias vcccmos vddcmos 0  cml2cmos
xc2       c010p c010n out2 ibias vcccmos vddcmos 0  cml2cmos
xc6       c011p c011n out6 ibias vcccmos vddcmos 0  cml2cmos
xc1       c100p c100n out1 ibias vcccmos vddcmos 0  cml2cmos
xc5       c101p c101n out5 ibias vcccmos vddcmos 0  cml2cmos
xc3       c110p c110n out3 ibias vcccmos vddcmos 0  cml2cmos
xc7       c111p c111n out7 ibias vcccmos vddcmos 0  cml2cmos
xcclock   q2p   q2n   ck2cmos ibias vcccmos vddcmos 0  cml2cmos

* CMOS flip-flop input equivalents, about 10 fF with the wire
.subckt cmos_input in vdd vss
xmn       sink  in  vss  vss  sg13_lv_nmos  w=1u  l=0.13u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
xmp       sink  in  vdd  vdd  sg13_lv_pmos  w=2u  l=0.13u  as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
.ends cmos_input
xload0    out0    vdd  0  cmos_input
xload1    out1    vdd  0  cmos_input
xload2    out2    vdd  0  cmos_input
xload3    out3    vdd  0  cmos_input
xload4    out4    vdd  0  cmos_input
xload5    out5    vdd  0  cmos_input
xload6    out6    vdd  0  cmos_input
xload7    out7    vdd  0  cmos_input
xloadck   ck2cmos vdd  0  cmos_input

.ic v(xdiv8.master_p)={vcc} v(xdiv8.master_n)={vcc-0.3} v(q8p)={vcc} v(q8n)={vcc-0.3}
.ic v(xdiv4.master_p)={vcc} v(xdiv4.master_n)={vcc-0.3} v(q4p)={vcc} v(q4n)={vcc-0.3}
.ic v(xdiv2.master_p)={vcc} v(xdiv2.master_n)={vcc-0.3} v(q2p)={vcc} v(q2n)={vcc-0.3}

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
.control
set num_threads=1
compose lsb values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
let nsym = 96

* ---- run on time: every CMOS output checked ----
setplot const
let tranend = 0
tran 1p 5.600n 0 1p
let tranend = time[length(time)-1]
if tranend < 5.5999e-9
  echo "deser_cml_chain: transient failed, no figures"
  quit 1
end
let half = mean(v(vdd))/2

* CMOS outputs sampled 285 ps after each rising CMOS clock edge, and again
* 100 ps either side to show that no output moves near the sampling point
let nblk = 6
let samp = vector(nblk*8)*0
let late = vector(nblk*8)*0
let early = vector(nblk*8)*0
let k = 0
while k < nblk
  let kk = k + 1
  meas tran tr when v(ck2cmos)=$&half rise=$&kk td=2.2n
  let ts = tr + 285p
  let tl = ts + 100p
  let te = ts - 100p
  foreach j 0 1 2 3 4 5 6 7
    meas tran va find v(out$j) at=$&ts
    meas tran vl find v(out$j) at=$&tl
    meas tran ve find v(out$j) at=$&te
    let idx = 8*k + $j
    let samp[idx] = va gt half
    let late[idx] = vl gt half
    let early[idx] = ve gt half
  end
  let k = k + 1
end

* the symbol that leads the first group is found by search
let best = 1000
let first = -1
let b = 0
while b < nsym - 8*nblk
  let e = 0
  let i = 0
  while i < 8*nblk
    if samp[i] ne lsb[b+i]
      let e = e + 1
    end
    let i = i + 1
  end
  if e < best
    let best = e
    let first = b
  end
  let b = b + 1
end
let moved = 0
let i = 0
while i < 8*nblk
  if late[i] ne samp[i]
    let moved = moved + 1
  end
  if early[i] ne samp[i]
    let moved = moved + 1
  end
  let i = i + 1
end
let bits_checked = 8*nblk
let bit_errors = best
let first_symbol = first
let cmos_bits_moved_100ps = moved
print bits_checked bit_errors first_symbol cmos_bits_moved_100ps

* distance from each decoded LSB edge to the next 8 GHz sampling edge
* A failed meas keeps its old value, so a repeated edge time ends the loop.
let vlsb = v(lsbp) - v(lsbn)
let vck8 = v(ck8p) - v(ck8n)
let dmin = 1
let dmax = 0
let tlast = 0
let tin = 0
let k = 1
while k <= 20
  meas tran tdat when vlsb=0 cross=$&k td=2n
  if tdat le tlast
    break
  end
  let tlast = tdat
  meas tran tclk when vck8=0 cross=1 td=$&tdat
  let d = tclk - tdat
  let dmin = min(dmin, d)
  let dmax = max(dmax, d)
  let k = k + 1
end
let lsb_edges_seen = k - 1
let lsb_edge_to_next_8g_edge_ps = dmin*1e12
let last_8g_edge_to_lsb_edge_ps = (62.5p - dmax)*1e12
print lsb_edges_seen lsb_edge_to_next_8g_edge_ps last_8g_edge_to_lsb_edge_ps

* converter delays, data against clock, first rising and falling edge of
* every line. Each output edge is taken with the polarity of its input edge,
* because the delay can exceed the 250 ps half period of the 2 GHz clock.
let vq2 = v(q2p) - v(q2n)
let dmx = 0
let dmn = 1
let nedge = 0
let vc = v(c000p) - v(c000n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out0)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c000p) - v(c000n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out0)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c100p) - v(c100n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out1)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c100p) - v(c100n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out1)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c010p) - v(c010n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out2)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c010p) - v(c010n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out2)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c110p) - v(c110n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out3)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c110p) - v(c110n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out3)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c001p) - v(c001n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out4)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c001p) - v(c001n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out4)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c101p) - v(c101n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out5)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c101p) - v(c101n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out5)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c011p) - v(c011n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out6)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c011p) - v(c011n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out6)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c111p) - v(c111n)
let tin = 0
meas tran tin when vc=0 rise=1 td=2.2n
if tin gt 0
  meas tran tout when v(out7)=$&half rise=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let vc = v(c111p) - v(c111n)
let tin = 0
meas tran tin when vc=0 fall=1 td=2.2n
if tin gt 0
  meas tran tout when v(out7)=$&half fall=1 td=$&tin
  let dmx = max(dmx, tout - tin)
  let dmn = min(dmn, tout - tin)
  let nedge = nedge + 1
end
let cmx = 0
let cmn = 1
let k = 1
while k <= 3
  meas tran tin when vq2=0 rise=$&k td=2.2n
  meas tran tout when v(ck2cmos)=$&half rise=1 td=$&tin
  let cmx = max(cmx, tout - tin)
  let cmn = min(cmn, tout - tin)
  meas tran tin when vq2=0 fall=$&k td=2.2n
  meas tran tout when v(ck2cmos)=$&half fall=1 td=$&tin
  let cmx = max(cmx, tout - tin)
  let cmn = min(cmn, tout - tin)
  let k = k + 1
end
meas tran ckr1 when v(ck2cmos)=$&half rise=1 td=2.2n
meas tran ckf1 when v(ck2cmos)=$&half fall=1 td=$&ckr1
meas tran ckr2 when v(ck2cmos)=$&half rise=1 td=$&ckf1
let cmos_clock_duty_pct = (ckf1 - ckr1)/(ckr2 - ckr1)*100
let data_edges = nedge
let data_delay_min_ps = dmn*1e12
let data_delay_max_ps = dmx*1e12
let clock_delay_min_ps = cmn*1e12
let clock_delay_max_ps = cmx*1e12
let delay_mismatch_ps = max(abs(dmx - cmn), abs(cmx - dmn))*1e12
print data_edges data_delay_min_ps data_delay_max_ps clock_delay_min_ps clock_delay_max_ps delay_mismatch_ps cmos_clock_duty_pct

* supply currents
meas tran idec  avg i(vvccdec)  from=2.2n to=5.600n
meas tran idmx  avg i(vvccdmx)  from=2.2n to=5.600n
meas tran icmos avg i(vvcccmos) from=2.2n to=5.600n
meas tran idd   avg i(vvddcmos) from=2.2n to=5.600n

* ---- runs with the data 15 ps late (setup) and 15 ps early (hold) ----
* Only the 8 GHz stage is checked here, 70 ps after each rising 8 GHz edge.
foreach sh 15p -15p
  alterparam shift = $sh
  reset
  tran 1p 2.2n 0 1p
  let vck8 = v(ck8p) - v(ck8n)
  let npair = 10
  let samp = vector(2*npair)*0
  let k = 0
  while k < npair
    let kk = k + 1
    meas tran tr when vck8=0 rise=$&kk td=0.8n
    let ts = tr + 70p
    meas tran v0 find v(a0p) at=$&ts
    meas tran w0 find v(a0n) at=$&ts
    meas tran v1 find v(a1p) at=$&ts
    meas tran w1 find v(a1n) at=$&ts
    let idx = 2*k
    let samp[idx] = v0 gt w0
    let idx = 2*k + 1
    let samp[idx] = v1 gt w1
    let k = k + 1
  end
  let best = 1000
  let b = 0
  while b < 40
    let e = 0
    let i = 0
    while i < 2*npair
      if samp[i] ne lsb[b+i]
        let e = e + 1
      end
      let i = i + 1
    end
    if e < best
      let best = e
    end
    let b = b + 1
  end
  let nb = 2*npair
  echo "shift $sh: stage8_bits_checked = $&nb"
  echo "shift $sh: stage8_bit_errors = $&best"
end
.endc

.end

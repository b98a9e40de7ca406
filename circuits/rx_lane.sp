* ============================================================================
* rx_lane.sp   ESTIQ receiver lane, pads to 250 MHz word
* ============================================================================
* Output lines are numbered by symbol order inside the 64-symbol word, symbol
* 0 first, taking d0 of cml_demux2 and q0 of cmos_demux2 as the earlier
* output at every stage. The monitor line mon0 pairs with msb0 and lsb0.
* The dividers have no reset, so the word boundary falls where they start.

* The deserialiser has its own supply pins, vccd and vddd. The word-clock
* path stays on vcc and vdd, so the word clock runs without them.

* The word lines come after the supplies. Past about the hundredth port,
* ngspice replaces a port named like a .param (vcc, vdd) by that parameter.

.subckt rx_lane padp padn cinp cinn iref en cal pk0 pk1 r0 r1 r2 r3
+ du0 du1 du2 du3 du4 du5 du6 du7 du8
+ dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8
+ dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8
+ dx0 dx1 dx2 dx3 dx4 dx5 dx6 dx7 dx8
+ cm_ok wordclk vcc vdd vccd vddd vss
+ msb0 msb1 msb2 msb3 msb4 msb5 msb6 msb7 msb8 msb9 msb10 msb11 msb12 msb13 msb14 msb15
+ msb16 msb17 msb18 msb19 msb20 msb21 msb22 msb23 msb24 msb25 msb26 msb27 msb28 msb29 msb30 msb31
+ msb32 msb33 msb34 msb35 msb36 msb37 msb38 msb39 msb40 msb41 msb42 msb43 msb44 msb45 msb46 msb47
+ msb48 msb49 msb50 msb51 msb52 msb53 msb54 msb55 msb56 msb57 msb58 msb59 msb60 msb61 msb62 msb63
+ lsb0 lsb1 lsb2 lsb3 lsb4 lsb5 lsb6 lsb7 lsb8 lsb9 lsb10 lsb11 lsb12 lsb13 lsb14 lsb15
+ lsb16 lsb17 lsb18 lsb19 lsb20 lsb21 lsb22 lsb23 lsb24 lsb25 lsb26 lsb27 lsb28 lsb29 lsb30 lsb31
+ lsb32 lsb33 lsb34 lsb35 lsb36 lsb37 lsb38 lsb39 lsb40 lsb41 lsb42 lsb43 lsb44 lsb45 lsb46 lsb47
+ lsb48 lsb49 lsb50 lsb51 lsb52 lsb53 lsb54 lsb55 lsb56 lsb57 lsb58 lsb59 lsb60 lsb61 lsb62 lsb63
+ mon0 mon1 mon2 mon3 mon4 mon5 mon6 mon7

* ----------------------------------------------------------------------------
* pads, front end and bias
* ----------------------------------------------------------------------------
xpadp         padp vcc vss  rx_pad
xpadn         padn vcc vss  rx_pad
xfe           padp padn slp sln r0 r1 r2 r3 vref ib_data en cal cm_ok pk0 pk1 vcc vdd vss  rx_frontend
xbias         iref en vref ib_clk ib_data ib_dac vcc vdd vss  rx_bias
cwslp         slp vss  20f                                                                              ; estimated wire load
cwsln         sln vss  20f                                                                              ; estimated wire load

* ----------------------------------------------------------------------------
* 16 GHz clock and slicers
* ----------------------------------------------------------------------------
xclk          cinp cinn ckp ckn ib_clk vcc vss  clk_buf
cwckp         ckp vss  40f                                                                              ; estimated wire load
cwckn         ckn vss  40f                                                                              ; estimated wire load

* U, M and L make the thermometer t3, t2, t1, X is the level monitor
xsu           slp sln ckp ckn t3p t3n du0 du1 du2 du3 du4 du5 du6 du7 du8 ib_data vcc vdd vss  slicer
xsm           slp sln ckp ckn t2p t2n dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dm8 ib_data vcc vdd vss  slicer
xsl           slp sln ckp ckn t1p t1n dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 dl8 ib_data vcc vdd vss  slicer
xsx           slp sln ckp ckn mxp mxn dx0 dx1 dx2 dx3 dx4 dx5 dx6 dx7 dx8 ib_data vcc vdd vss  slicer

xdec          t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ib_data vccd vss  therm_dec

* ----------------------------------------------------------------------------
* CML dividers and divided clock nets
* ----------------------------------------------------------------------------
* The first divider runs on the falling 16 GHz edge, so its clock pins are
* crossed.
xdiv8         ckn ckp c8qp c8qn ib_clk vcc vss  cml_div2  units=15                                      ; 3 mA
xbuf8         c8qp c8qn c8p c8n ib_clk vcc vss  cml_clkbuf  units=20                                    ; 6 mA
xdiv4         c8p c8n c4qp c4qn ib_clk vcc vss  cml_div2  units=10                                      ; 2 mA
xbuf4         c4qp c4qn c4p c4n ib_clk vcc vss  cml_clkbuf  units=10                                    ; 3 mA
xdiv2         c4p c4n c2qp c2qn ib_clk vcc vss  cml_div2  units=5                                       ; 1 mA
xbuf2         c2qp c2qn c2p c2n ib_clk vcc vss  cml_clkbuf  units=5                                     ; 1.5 mA

cwc8p         c8p vss  30f                                                                              ; estimated wire load
cwc8n         c8n vss  30f                                                                              ; estimated wire load
cwc4p         c4p vss  40f                                                                              ; estimated wire load
cwc4n         c4n vss  40f                                                                              ; estimated wire load
cwc2p         c2p vss  60f                                                                              ; estimated wire load
cwc2n         c2n vss  60f                                                                              ; estimated wire load

* ----------------------------------------------------------------------------
* CML 1:8 of the MSB
* ----------------------------------------------------------------------------
xmsb2_0       msbp msbn c8p c8n msb2_0p msb2_0n msb2_1p msb2_1n ib_data vccd vss  cml_demux2  unit=12    ; 6 mA

xmsb4_0       msb2_0p msb2_0n c4p c4n msb4_0p msb4_0n msb4_2p msb4_2n ib_data vccd vss  cml_demux2  unit=6  ; 3 mA
xmsb4_1       msb2_1p msb2_1n c4p c4n msb4_1p msb4_1n msb4_3p msb4_3n ib_data vccd vss  cml_demux2  unit=6  ; 3 mA

xmsb8_0       msb4_0p msb4_0n c2p c2n msb8_0p msb8_0n msb8_4p msb8_4n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xmsb8_1       msb4_1p msb4_1n c2p c2n msb8_1p msb8_1n msb8_5p msb8_5n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xmsb8_2       msb4_2p msb4_2n c2p c2n msb8_2p msb8_2n msb8_6p msb8_6n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xmsb8_3       msb4_3p msb4_3n c2p c2n msb8_3p msb8_3n msb8_7p msb8_7n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA

* ----------------------------------------------------------------------------
* CML 1:8 of the LSB
* ----------------------------------------------------------------------------
xlsb2_0       lsbp lsbn c8p c8n lsb2_0p lsb2_0n lsb2_1p lsb2_1n ib_data vccd vss  cml_demux2  unit=12    ; 6 mA

xlsb4_0       lsb2_0p lsb2_0n c4p c4n lsb4_0p lsb4_0n lsb4_2p lsb4_2n ib_data vccd vss  cml_demux2  unit=6  ; 3 mA
xlsb4_1       lsb2_1p lsb2_1n c4p c4n lsb4_1p lsb4_1n lsb4_3p lsb4_3n ib_data vccd vss  cml_demux2  unit=6  ; 3 mA

xlsb8_0       lsb4_0p lsb4_0n c2p c2n lsb8_0p lsb8_0n lsb8_4p lsb8_4n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xlsb8_1       lsb4_1p lsb4_1n c2p c2n lsb8_1p lsb8_1n lsb8_5p lsb8_5n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xlsb8_2       lsb4_2p lsb4_2n c2p c2n lsb8_2p lsb8_2n lsb8_6p lsb8_6n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA
xlsb8_3       lsb4_3p lsb4_3n c2p c2n lsb8_3p lsb8_3n lsb8_7p lsb8_7n ib_data vccd vss  cml_demux2  unit=3  ; 1.5 mA

* ----------------------------------------------------------------------------
* monitor retiming at 2 GHz
* ----------------------------------------------------------------------------
* Only d0 is used. The dummy converter keeps d1 loaded like d0.
xmon          mxp mxn c2p c2n mon1_0p mon1_0n mon1_1p mon1_1n ib_data vccd vss  cml_demux2  unit=3       ; 1.5 mA

* ----------------------------------------------------------------------------
* CML to CMOS
* ----------------------------------------------------------------------------
xc2cmsb0      msb8_0p msb8_0n msbc8_0 ib_data vccd vddd vss  cml2cmos
xc2cmsb1      msb8_1p msb8_1n msbc8_1 ib_data vccd vddd vss  cml2cmos
xc2cmsb2      msb8_2p msb8_2n msbc8_2 ib_data vccd vddd vss  cml2cmos
xc2cmsb3      msb8_3p msb8_3n msbc8_3 ib_data vccd vddd vss  cml2cmos
xc2cmsb4      msb8_4p msb8_4n msbc8_4 ib_data vccd vddd vss  cml2cmos
xc2cmsb5      msb8_5p msb8_5n msbc8_5 ib_data vccd vddd vss  cml2cmos
xc2cmsb6      msb8_6p msb8_6n msbc8_6 ib_data vccd vddd vss  cml2cmos
xc2cmsb7      msb8_7p msb8_7n msbc8_7 ib_data vccd vddd vss  cml2cmos
xc2clsb0      lsb8_0p lsb8_0n lsbc8_0 ib_data vccd vddd vss  cml2cmos
xc2clsb1      lsb8_1p lsb8_1n lsbc8_1 ib_data vccd vddd vss  cml2cmos
xc2clsb2      lsb8_2p lsb8_2n lsbc8_2 ib_data vccd vddd vss  cml2cmos
xc2clsb3      lsb8_3p lsb8_3n lsbc8_3 ib_data vccd vddd vss  cml2cmos
xc2clsb4      lsb8_4p lsb8_4n lsbc8_4 ib_data vccd vddd vss  cml2cmos
xc2clsb5      lsb8_5p lsb8_5n lsbc8_5 ib_data vccd vddd vss  cml2cmos
xc2clsb6      lsb8_6p lsb8_6n lsbc8_6 ib_data vccd vddd vss  cml2cmos
xc2clsb7      lsb8_7p lsb8_7n lsbc8_7 ib_data vccd vddd vss  cml2cmos
xc2cmon       mon1_0p mon1_0n monc1_0 ib_data vccd vddd vss  cml2cmos
xc2cdummy     mon1_1p mon1_1n mon_dummy ib_data vccd vddd vss  cml2cmos

* The clock converter takes level H only, so it hangs on the divider output
* ahead of the buffer. The CMOS clock then rises as the CML lines change.
* It sits on the clock branch, so the word clock runs while en is low.
xc2cclk       c2qp c2qn clk2g ib_clk vcc vdd vss  cml2cmos
cwclk2g       clk2g vss  10f                                                                            ; estimated wire load

* ----------------------------------------------------------------------------
* CMOS dividers
* ----------------------------------------------------------------------------
xcdiv1g       clk2g clk1g vdd vss  cmos_div2  drive=2                                                   ; 18 clock pins
xcdiv500m     clk1g clk500m vdd vss  cmos_div2  drive=3                                                 ; 35 clock pins
xcdiv250m     clk500m wordclk vdd vss  cmos_div2  drive=5                                               ; 68 clock pins and the word clock output

cwclk1g       clk1g vss  60f                                                                            ; estimated wire load
cwclk500m     clk500m vss  100f                                                                         ; estimated wire load
cwwordclk     wordclk vss  150f                                                                         ; estimated wire load

* ----------------------------------------------------------------------------
* CMOS 1:8 of the MSB
* ----------------------------------------------------------------------------
xmsbc16_0     msbc8_0 clk1g msbc16_0 msbc16_8 vddd vss  cmos_demux2
xmsbc16_1     msbc8_1 clk1g msbc16_1 msbc16_9 vddd vss  cmos_demux2
xmsbc16_2     msbc8_2 clk1g msbc16_2 msbc16_10 vddd vss  cmos_demux2
xmsbc16_3     msbc8_3 clk1g msbc16_3 msbc16_11 vddd vss  cmos_demux2
xmsbc16_4     msbc8_4 clk1g msbc16_4 msbc16_12 vddd vss  cmos_demux2
xmsbc16_5     msbc8_5 clk1g msbc16_5 msbc16_13 vddd vss  cmos_demux2
xmsbc16_6     msbc8_6 clk1g msbc16_6 msbc16_14 vddd vss  cmos_demux2
xmsbc16_7     msbc8_7 clk1g msbc16_7 msbc16_15 vddd vss  cmos_demux2

xmsbc32_0     msbc16_0 clk500m msbc32_0 msbc32_16 vddd vss  cmos_demux2
xmsbc32_1     msbc16_1 clk500m msbc32_1 msbc32_17 vddd vss  cmos_demux2
xmsbc32_2     msbc16_2 clk500m msbc32_2 msbc32_18 vddd vss  cmos_demux2
xmsbc32_3     msbc16_3 clk500m msbc32_3 msbc32_19 vddd vss  cmos_demux2
xmsbc32_4     msbc16_4 clk500m msbc32_4 msbc32_20 vddd vss  cmos_demux2
xmsbc32_5     msbc16_5 clk500m msbc32_5 msbc32_21 vddd vss  cmos_demux2
xmsbc32_6     msbc16_6 clk500m msbc32_6 msbc32_22 vddd vss  cmos_demux2
xmsbc32_7     msbc16_7 clk500m msbc32_7 msbc32_23 vddd vss  cmos_demux2
xmsbc32_8     msbc16_8 clk500m msbc32_8 msbc32_24 vddd vss  cmos_demux2
xmsbc32_9     msbc16_9 clk500m msbc32_9 msbc32_25 vddd vss  cmos_demux2
xmsbc32_10    msbc16_10 clk500m msbc32_10 msbc32_26 vddd vss  cmos_demux2
xmsbc32_11    msbc16_11 clk500m msbc32_11 msbc32_27 vddd vss  cmos_demux2
xmsbc32_12    msbc16_12 clk500m msbc32_12 msbc32_28 vddd vss  cmos_demux2
xmsbc32_13    msbc16_13 clk500m msbc32_13 msbc32_29 vddd vss  cmos_demux2
xmsbc32_14    msbc16_14 clk500m msbc32_14 msbc32_30 vddd vss  cmos_demux2
xmsbc32_15    msbc16_15 clk500m msbc32_15 msbc32_31 vddd vss  cmos_demux2

xmsbc64_0     msbc32_0 wordclk msb0 msb32 vddd vss  cmos_demux2
xmsbc64_1     msbc32_1 wordclk msb1 msb33 vddd vss  cmos_demux2
xmsbc64_2     msbc32_2 wordclk msb2 msb34 vddd vss  cmos_demux2
xmsbc64_3     msbc32_3 wordclk msb3 msb35 vddd vss  cmos_demux2
xmsbc64_4     msbc32_4 wordclk msb4 msb36 vddd vss  cmos_demux2
xmsbc64_5     msbc32_5 wordclk msb5 msb37 vddd vss  cmos_demux2
xmsbc64_6     msbc32_6 wordclk msb6 msb38 vddd vss  cmos_demux2
xmsbc64_7     msbc32_7 wordclk msb7 msb39 vddd vss  cmos_demux2
xmsbc64_8     msbc32_8 wordclk msb8 msb40 vddd vss  cmos_demux2
xmsbc64_9     msbc32_9 wordclk msb9 msb41 vddd vss  cmos_demux2
xmsbc64_10    msbc32_10 wordclk msb10 msb42 vddd vss  cmos_demux2
xmsbc64_11    msbc32_11 wordclk msb11 msb43 vddd vss  cmos_demux2
xmsbc64_12    msbc32_12 wordclk msb12 msb44 vddd vss  cmos_demux2
xmsbc64_13    msbc32_13 wordclk msb13 msb45 vddd vss  cmos_demux2
xmsbc64_14    msbc32_14 wordclk msb14 msb46 vddd vss  cmos_demux2
xmsbc64_15    msbc32_15 wordclk msb15 msb47 vddd vss  cmos_demux2
xmsbc64_16    msbc32_16 wordclk msb16 msb48 vddd vss  cmos_demux2
xmsbc64_17    msbc32_17 wordclk msb17 msb49 vddd vss  cmos_demux2
xmsbc64_18    msbc32_18 wordclk msb18 msb50 vddd vss  cmos_demux2
xmsbc64_19    msbc32_19 wordclk msb19 msb51 vddd vss  cmos_demux2
xmsbc64_20    msbc32_20 wordclk msb20 msb52 vddd vss  cmos_demux2
xmsbc64_21    msbc32_21 wordclk msb21 msb53 vddd vss  cmos_demux2
xmsbc64_22    msbc32_22 wordclk msb22 msb54 vddd vss  cmos_demux2
xmsbc64_23    msbc32_23 wordclk msb23 msb55 vddd vss  cmos_demux2
xmsbc64_24    msbc32_24 wordclk msb24 msb56 vddd vss  cmos_demux2
xmsbc64_25    msbc32_25 wordclk msb25 msb57 vddd vss  cmos_demux2
xmsbc64_26    msbc32_26 wordclk msb26 msb58 vddd vss  cmos_demux2
xmsbc64_27    msbc32_27 wordclk msb27 msb59 vddd vss  cmos_demux2
xmsbc64_28    msbc32_28 wordclk msb28 msb60 vddd vss  cmos_demux2
xmsbc64_29    msbc32_29 wordclk msb29 msb61 vddd vss  cmos_demux2
xmsbc64_30    msbc32_30 wordclk msb30 msb62 vddd vss  cmos_demux2
xmsbc64_31    msbc32_31 wordclk msb31 msb63 vddd vss  cmos_demux2

* ----------------------------------------------------------------------------
* CMOS 1:8 of the LSB
* ----------------------------------------------------------------------------
xlsbc16_0     lsbc8_0 clk1g lsbc16_0 lsbc16_8 vddd vss  cmos_demux2
xlsbc16_1     lsbc8_1 clk1g lsbc16_1 lsbc16_9 vddd vss  cmos_demux2
xlsbc16_2     lsbc8_2 clk1g lsbc16_2 lsbc16_10 vddd vss  cmos_demux2
xlsbc16_3     lsbc8_3 clk1g lsbc16_3 lsbc16_11 vddd vss  cmos_demux2
xlsbc16_4     lsbc8_4 clk1g lsbc16_4 lsbc16_12 vddd vss  cmos_demux2
xlsbc16_5     lsbc8_5 clk1g lsbc16_5 lsbc16_13 vddd vss  cmos_demux2
xlsbc16_6     lsbc8_6 clk1g lsbc16_6 lsbc16_14 vddd vss  cmos_demux2
xlsbc16_7     lsbc8_7 clk1g lsbc16_7 lsbc16_15 vddd vss  cmos_demux2

xlsbc32_0     lsbc16_0 clk500m lsbc32_0 lsbc32_16 vddd vss  cmos_demux2
xlsbc32_1     lsbc16_1 clk500m lsbc32_1 lsbc32_17 vddd vss  cmos_demux2
xlsbc32_2     lsbc16_2 clk500m lsbc32_2 lsbc32_18 vddd vss  cmos_demux2
xlsbc32_3     lsbc16_3 clk500m lsbc32_3 lsbc32_19 vddd vss  cmos_demux2
xlsbc32_4     lsbc16_4 clk500m lsbc32_4 lsbc32_20 vddd vss  cmos_demux2
xlsbc32_5     lsbc16_5 clk500m lsbc32_5 lsbc32_21 vddd vss  cmos_demux2
xlsbc32_6     lsbc16_6 clk500m lsbc32_6 lsbc32_22 vddd vss  cmos_demux2
xlsbc32_7     lsbc16_7 clk500m lsbc32_7 lsbc32_23 vddd vss  cmos_demux2
xlsbc32_8     lsbc16_8 clk500m lsbc32_8 lsbc32_24 vddd vss  cmos_demux2
xlsbc32_9     lsbc16_9 clk500m lsbc32_9 lsbc32_25 vddd vss  cmos_demux2
xlsbc32_10    lsbc16_10 clk500m lsbc32_10 lsbc32_26 vddd vss  cmos_demux2
xlsbc32_11    lsbc16_11 clk500m lsbc32_11 lsbc32_27 vddd vss  cmos_demux2
xlsbc32_12    lsbc16_12 clk500m lsbc32_12 lsbc32_28 vddd vss  cmos_demux2
xlsbc32_13    lsbc16_13 clk500m lsbc32_13 lsbc32_29 vddd vss  cmos_demux2
xlsbc32_14    lsbc16_14 clk500m lsbc32_14 lsbc32_30 vddd vss  cmos_demux2
xlsbc32_15    lsbc16_15 clk500m lsbc32_15 lsbc32_31 vddd vss  cmos_demux2

xlsbc64_0     lsbc32_0 wordclk lsb0 lsb32 vddd vss  cmos_demux2
xlsbc64_1     lsbc32_1 wordclk lsb1 lsb33 vddd vss  cmos_demux2
xlsbc64_2     lsbc32_2 wordclk lsb2 lsb34 vddd vss  cmos_demux2
xlsbc64_3     lsbc32_3 wordclk lsb3 lsb35 vddd vss  cmos_demux2
xlsbc64_4     lsbc32_4 wordclk lsb4 lsb36 vddd vss  cmos_demux2
xlsbc64_5     lsbc32_5 wordclk lsb5 lsb37 vddd vss  cmos_demux2
xlsbc64_6     lsbc32_6 wordclk lsb6 lsb38 vddd vss  cmos_demux2
xlsbc64_7     lsbc32_7 wordclk lsb7 lsb39 vddd vss  cmos_demux2
xlsbc64_8     lsbc32_8 wordclk lsb8 lsb40 vddd vss  cmos_demux2
xlsbc64_9     lsbc32_9 wordclk lsb9 lsb41 vddd vss  cmos_demux2
xlsbc64_10    lsbc32_10 wordclk lsb10 lsb42 vddd vss  cmos_demux2
xlsbc64_11    lsbc32_11 wordclk lsb11 lsb43 vddd vss  cmos_demux2
xlsbc64_12    lsbc32_12 wordclk lsb12 lsb44 vddd vss  cmos_demux2
xlsbc64_13    lsbc32_13 wordclk lsb13 lsb45 vddd vss  cmos_demux2
xlsbc64_14    lsbc32_14 wordclk lsb14 lsb46 vddd vss  cmos_demux2
xlsbc64_15    lsbc32_15 wordclk lsb15 lsb47 vddd vss  cmos_demux2
xlsbc64_16    lsbc32_16 wordclk lsb16 lsb48 vddd vss  cmos_demux2
xlsbc64_17    lsbc32_17 wordclk lsb17 lsb49 vddd vss  cmos_demux2
xlsbc64_18    lsbc32_18 wordclk lsb18 lsb50 vddd vss  cmos_demux2
xlsbc64_19    lsbc32_19 wordclk lsb19 lsb51 vddd vss  cmos_demux2
xlsbc64_20    lsbc32_20 wordclk lsb20 lsb52 vddd vss  cmos_demux2
xlsbc64_21    lsbc32_21 wordclk lsb21 lsb53 vddd vss  cmos_demux2
xlsbc64_22    lsbc32_22 wordclk lsb22 lsb54 vddd vss  cmos_demux2
xlsbc64_23    lsbc32_23 wordclk lsb23 lsb55 vddd vss  cmos_demux2
xlsbc64_24    lsbc32_24 wordclk lsb24 lsb56 vddd vss  cmos_demux2
xlsbc64_25    lsbc32_25 wordclk lsb25 lsb57 vddd vss  cmos_demux2
xlsbc64_26    lsbc32_26 wordclk lsb26 lsb58 vddd vss  cmos_demux2
xlsbc64_27    lsbc32_27 wordclk lsb27 lsb59 vddd vss  cmos_demux2
xlsbc64_28    lsbc32_28 wordclk lsb28 lsb60 vddd vss  cmos_demux2
xlsbc64_29    lsbc32_29 wordclk lsb29 lsb61 vddd vss  cmos_demux2
xlsbc64_30    lsbc32_30 wordclk lsb30 lsb62 vddd vss  cmos_demux2
xlsbc64_31    lsbc32_31 wordclk lsb31 lsb63 vddd vss  cmos_demux2

* ----------------------------------------------------------------------------
* CMOS 1:8 of the monitor
* ----------------------------------------------------------------------------
xmonc2_0      monc1_0 clk1g monc2_0 monc2_1 vddd vss  cmos_demux2

xmonc4_0      monc2_0 clk500m monc4_0 monc4_2 vddd vss  cmos_demux2
xmonc4_1      monc2_1 clk500m monc4_1 monc4_3 vddd vss  cmos_demux2

xmonc8_0      monc4_0 wordclk mon0 mon4 vddd vss  cmos_demux2
xmonc8_1      monc4_1 wordclk mon1 mon5 vddd vss  cmos_demux2
xmonc8_2      monc4_2 wordclk mon2 mon6 vddd vss  cmos_demux2
xmonc8_3      monc4_3 wordclk mon3 mon7 vddd vss  cmos_demux2

.ends rx_lane

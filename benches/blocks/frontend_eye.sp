front end eye at the slicer inputs, PRBS7 PAM4 through pads and channel
* ============================================================================
* frontend_eye.sp   front-end eye at the slicer inputs
* ============================================================================
.include ../corners/tt.spice

* Emitter nodes above switched-off pairs float at the operating point.
* A 10 Gohm shunt on every node holds them.
.option rshunt=1e10

.include ../../circuits/frontend/rx_pad.sp
.include ../../circuits/frontend/rx_term.sp
.include ../../circuits/frontend/cm_shifter.sp
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/frontend/rx_frontend.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/tx_driver.sp
.include ../parts/channel.sp
.include ../parts/bench_bias.sp
.include ../parts/slicer_preamp.sp
.include ../../tests/cases/tx_pattern_seed127.sp

* ----------------------------------------------------------------------------
* supplies, bias and codes
* ----------------------------------------------------------------------------
vvcc    vcc    0  dc {vcc}
vvdd    vdd    0  dc {vdd}
vbench  vbench 0  dc {vdd}
xbench  iref   rcal  vbench  0  bench_bias
ven     en     0  dc {vdd}
vcal    cal    0  dc 0
xbias   iref   en  vref  ib_clk  ib_data  ib_dac  vcc  vdd  0  rx_bias

* termination count 6 (Gray 0101) from the term_cal search and peaking code 1,
* which the host writes at tt from the block runs
vr0     r0     0  dc {vdd}
vr1     r1     0  dc 0
vr2     r2     0  dc {vdd}
vr3     r3     0  dc 0
vpk0    pk0    0  dc {vdd}
vpk1    pk1    0  dc 0

* ----------------------------------------------------------------------------
* transmitter, channel, pads and front end
* ----------------------------------------------------------------------------
xtx     txp  txn  0  tx_driver
xch     txp  txn  padp  padn  channel
xpadp   padp  vcc  0  rx_pad
xpadn   padn  vcc  0  rx_pad
xfe     padp padn outp outn r0 r1 r2 r3 vref ib_data en cal cm_ok pk0 pk1 vcc vdd 0  rx_frontend
cwp     outp  0  20f                                          ; estimated wire load
cwn     outn  0  20f                                          ; estimated wire load
xload0  outp outn pr0p pr0n ib_data vcc 0  slicer_preamp
xload1  outp outn pr1p pr1n ib_data vcc 0  slicer_preamp
xload2  outp outn pr2p pr2n ib_data vcc 0  slicer_preamp
xload3  outp outn pr3p pr3n ib_data vcc 0  slicer_preamp

* ----------------------------------------------------------------------------
* run
* ----------------------------------------------------------------------------
* 200 symbols, folded over two unit intervals. The first 24 symbols cover the
* channel delay and the settling of the pulse tail, so their samples are moved
* 1000 V away, outside any plot range.
.control
set num_threads=1
save v(outp) v(outn)
tran 1p 13.0037n 0 2p
linearize
let diff  = v(outp) - v(outn)
let start = 24 * 62.5p
let fold  = (time - start) - floor((time - start)/125p)*125p
let foldps = fold*1e12
let diffmv = diff*1e3 + (time lt start)*1e6
wrdata frontend_eye.txt foldps diffmv
rusage time
.endc

.end

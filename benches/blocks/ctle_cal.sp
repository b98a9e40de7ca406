ctle testbench, cal on and off with a held input
* ============================================================================
* ctle_cal.sp   CTLE outputs in cal and settling after cal
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp
.include ../parts/slicer_preamp.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vvcc     vcc     0       {vcc}
Vvdd     vdd     0       {vdd}
Iref     vdd     ibias   100u
XMref    ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCref    ibias   0       cap_cmim w=50u l=50u

Xrefsrc  irefb   rcal    vdd     0      bench_bias
Xbias    irefb   vdd     vref    ibclk  ibdata  ibdac  vcc  vdd  0  rx_bias

* cal from 0 to 50 ns and again from 150 ns, 1 ns edges
Vcal     cal     0       PWL(0 {vdd} 50n {vdd} 51n 0 150n 0 151n {vdd})
Vpk0     pk0     0       0
Vpk1     pk1     0       {vdd}

* ----------------------------------------------------------------------------
* input held at +100 mV differential, 50 ohm per side
* ----------------------------------------------------------------------------
Ecm      scm     0       vref    0       1
Vinp     sinp    scm     0.05
Vinn     sinn    scm     -0.05
Rinp     sinp    inp     50
Rinn     sinn    inn     50

* ----------------------------------------------------------------------------
* CTLE and its load
* ----------------------------------------------------------------------------
Xctle    inp inn outp outn ibias cal pk0 pk1 vcc vdd 0  ctle

Cwirep   outp    0       30f   ; estimated wire load to four slicers
Cwiren   outn    0       30f   ; estimated wire load to four slicers

* Four copies of the slicer preamp stand in for the slicers. The whole slicer
* takes minutes to reach an operating point with its latches and DAC, and
* only its preamp loads the CTLE.
Xload1   outp outn pr1p pr1n ibias vcc 0  slicer_preamp
Xload2   outp outn pr2p pr2n ibias vcc 0  slicer_preamp
Xload3   outp outn pr3p pr3n ibias vcc 0  slicer_preamp
Xload4   outp outn pr4p pr4n ibias vcc 0  slicer_preamp

.control
set num_threads=1
tran 20p 250n 0 50p
let vout = v(outp) - v(outn)
let vcm  = (v(outp) + v(outn)) / 2 - v(vcc)

meas tran cal_diff      find vout at=49n
meas tran cal_cm        find vcm  at=49n
meas tran normal_diff   find vout at=149n
meas tran normal_cm     find vcm  at=149n
let lo = 0.99 * normal_diff
meas tran t_on   when vout=lo rise=1 from=51n
let settle_on_ns = (t_on - 51n) * 1e9
let band = 0.001
meas tran t_off  when vout=band fall=1 from=151n
let settle_off_ns = (t_off - 151n) * 1e9
meas tran cal_diff_end  find vout at=249n
let cal_diff_mv    = cal_diff * 1000
let cal_diff_end_mv = cal_diff_end * 1000
let normal_diff_mv = normal_diff * 1000
print cal_diff_mv cal_diff_end_mv cal_cm normal_diff_mv normal_cm settle_on_ns settle_off_ns

* disturbance of the shared bias net when the tail and cal gates change over
meas tran ibias_idle find v(ibias) at=149n
meas tran ibias_low_on   min v(ibias) from=50n  to=100n
meas tran ibias_low_off  min v(ibias) from=150n to=200n
let ibias_dip_on_mv  = (ibias_idle - ibias_low_on) * 1000
let ibias_dip_off_mv = (ibias_idle - ibias_low_off) * 1000
print ibias_dip_on_mv ibias_dip_off_mv
.endc
.end

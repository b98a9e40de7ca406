ctle testbench, one symbol through the channel
* ============================================================================
* ctle_channel_pulse.sp   pulse response behind the channel
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp
.include ../parts/slicer_preamp.sp
.include ../parts/tx_driver.sp
.include ../parts/channel.sp

* one +3 symbol on a zero baseline, 400 mV differential at a matched load
.subckt tx_pattern level vss
vlevel   level   vss     pwl(0 0 200p 0 215p 3 262.5p 3 277.5p 0)
.ends tx_pattern

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vvcc     vcc     0       {vcc}
Vvdd     vdd     0       {vdd}
Iref     vdd     ibias   100u
XMref    ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xrefsrc  irefb   rcal    vdd     0      bench_bias
Xbias    irefb   vdd     vref    ibclk  ibdata  ibdac  vcc  vdd  0  rx_bias

Vcal     cal     0       0
Vpk0     pk0     0       0
Vpk1     pk1     0       {vdd}

* ----------------------------------------------------------------------------
* transmitter, channel and a matched receive end at the CTLE's own common mode
* ----------------------------------------------------------------------------
* The far end sits at the receive common mode, because this bench has no
* shifter. Its 1 pF coupling and x0.95 attenuation are left out.
Xtx      txp     txn     0       tx_driver vcm=1.33
Xchan    txp     txn     rxp     rxn     channel
Etcm     tcm     0       vref    0       1
Rtermp   rxp     tcm     50
Rtermn   rxn     tcm     50
Cpadp    rxp     0       150f   ; pad and ESD estimate
Cpadn    rxn     0       150f   ; pad and ESD estimate

* ----------------------------------------------------------------------------
* CTLE and its load
* ----------------------------------------------------------------------------
Xctle    rxp rxn outp outn ibias cal pk0 pk1 vcc vdd 0  ctle

Cwirep   outp    0       30f   ; estimated wire load to four slicers
Cwiren   outn    0       30f   ; estimated wire load to four slicers

* Four copies of the slicer preamp stand in for the slicers.
Xload1   outp outn pr1p pr1n ibias vcc 0  slicer_preamp
Xload2   outp outn pr2p pr2n ibias vcc 0  slicer_preamp
Xload3   outp outn pr3p pr3n ibias vcc 0  slicer_preamp
Xload4   outp outn pr4p pr4n ibias vcc 0  slicer_preamp

.control
set num_threads=1
tran 0.5p 2n 0 0.5p
let vin  = v(rxp) - v(rxn)
let vout = v(outp) - v(outn)
meas tran in_peak   max vin
meas tran out_peak  max vout
let attop  = vout ge (0.9999 * out_peak)
let tpeak  = vecmin(time * attop + 1 * (1 - attop))
let tpre   = tpeak - 62.5p
let tpost1 = tpeak + 62.5p
let tpost2 = tpeak + 125p
let tpost3 = tpeak + 187.5p
meas tran cursor_pre    find vout at=tpre
meas tran cursor_post1  find vout at=tpost1
meas tran cursor_post2  find vout at=tpost2
meas tran cursor_post3  find vout at=tpost3
let in_peak_mv  = in_peak * 1000
let out_peak_mv = out_peak * 1000
let pre_mv      = cursor_pre * 1000
let post1_mv    = cursor_post1 * 1000
let post2_mv    = cursor_post2 * 1000
let post3_mv    = cursor_post3 * 1000
let delay_ps    = (tpeak - 238.75p) * 1e12
print in_peak_mv out_peak_mv pre_mv post1_mv post2_mv post3_mv delay_ps
wrdata ctle_channel_pulse.txt vin vout
.endc
.end

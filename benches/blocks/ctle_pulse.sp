ctle testbench, single-pulse response and DC transfer
* ============================================================================
* ctle_pulse.sp   CTLE pulse response, cursors and linearity
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/frontend/ctle.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp
.include ../parts/slicer_preamp.sp

.param amplitude = 0.2
.param edge      = 15p
.param width     = 62.5p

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
* one 62.5 ps pulse, 15 ps edges, 50 ohm per side, n side mirrors p
* ----------------------------------------------------------------------------
Ecm      scm     0       vref    0       1
Vinp     sinp    scm     dc 0 PWL(0 0 200p 0 {200p+edge} {amplitude/2} {200p+width} {amplitude/2} {200p+width+edge} 0)
Einn     sinn    scm     scm     sinp    1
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

* DC transfer over the input range
* The sweep runs before the transient. Run after it, the sweep converged to a
* false state with the vref replica HBT off and its thermal node at NaN.
dc Vinp -0.2 0.2 0.01
let vo   = v(outp) - v(outn)
* sweep index k is at a differential input of (k - 20) * 20 mV
let out_at_0    = vo[20]
let out_at_p340 = vo[37]
let out_at_m340 = vo[3]
let out_at_p100 = vo[25]
let small_gain = (out_at_p100 - out_at_0) / 0.1
let compression_340 = (out_at_p340 - out_at_m340) / (small_gain * 0.68)
let offset_mv = out_at_0 * 1000
print small_gain compression_340 offset_mv out_at_p340 out_at_m340

* static junction extremes up to +-340 mV differential, indices 3 to 37
let vce_pair_p = v(xctle.colp) - v(xctle.emp)
let vce_pair_n = v(xctle.coln) - v(xctle.emn)
let vce_cas_p  = v(outn) - v(xctle.colp)
let vce_cas_n  = v(outp) - v(xctle.coln)
let vbe_pair_p = v(inp) - v(xctle.emp)
let vbe_pair_n = v(inn) - v(xctle.emn)
let dc_vce_pair_min = min(vecmin(vce_pair_p[3,37]), vecmin(vce_pair_n[3,37]))
let dc_vce_pair_max = max(vecmax(vce_pair_p[3,37]), vecmax(vce_pair_n[3,37]))
let dc_vce_cas_min  = min(vecmin(vce_cas_p[3,37]), vecmin(vce_cas_n[3,37]))
let dc_vce_cas_max  = max(vecmax(vce_cas_p[3,37]), vecmax(vce_cas_n[3,37]))
let dc_vbe_max      = max(vecmax(vbe_pair_p[3,37]), vecmax(vbe_pair_n[3,37]))
let tail_p = v(xctle.emp)
let tail_n = v(xctle.emn)
let dc_vds_tail_min = min(vecmin(tail_p[3,37]), vecmin(tail_n[3,37]))
print dc_vce_pair_min dc_vce_pair_max dc_vce_cas_min dc_vce_cas_max dc_vbe_max dc_vds_tail_min

* pulse response at the middle peaking code
tran 0.5p 700p 0 0.5p
let vout = v(outp) - v(outn)
meas tran base   avg vout from=100p to=190p
let pulse = vout - base
meas tran peak   max pulse from=200p to=500p
let attop  = pulse ge (0.9999 * peak)
let tpeak  = vecmin(time * attop + 1 * (1 - attop))
let tpre   = tpeak - 62.5p
let tpost1 = tpeak + 62.5p
let tpost2 = tpeak + 125p
meas tran cursor_pre    find pulse at=tpre
meas tran cursor_post1  find pulse at=tpost1
meas tran cursor_post2  find pulse at=tpost2
let delay_ps = (tpeak - 238.75p) * 1e12
let peak_mv  = peak * 1000
let pre_mv   = cursor_pre * 1000
let post1_mv = cursor_post1 * 1000
let post2_mv = cursor_post2 * 1000
print peak_mv pre_mv post1_mv post2_mv delay_ps
wrdata ctle_pulse.txt pulse
.endc
.end

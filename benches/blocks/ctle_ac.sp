ctle testbench, AC gain, peaking and operating point
* ============================================================================
* ctle_ac.sp   CTLE gain, peaking, common mode and cal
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
Vctle    vcc     vccctle 0
Vvdd     vdd     0       {vdd}
Iref     vdd     ibias   100u
XMref    ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input common mode from the lane's own reference, as the shifter holds it
Xrefsrc  irefb   rcal    vdd     0      bench_bias
Xbias    irefb   vdd     vref    ibclk  ibdata  ibdac  vcc  vdd  0  rx_bias

Vcal     cal     0       0
Vpk0     pk0     0       0
Vpk1     pk1     0       {vdd}

* ----------------------------------------------------------------------------
* input from the shifter, 50 ohm per side
* ----------------------------------------------------------------------------
Ecm      scm     0       vref    0       1
Vinp     sinp    scm     dc 0 ac 0.5
Vinn     sinn    scm     dc 0 ac -0.5
Rinp     sinp    inp     50
Rinn     sinn    inn     50

* ----------------------------------------------------------------------------
* CTLE and its load
* ----------------------------------------------------------------------------
Xctle    inp inn outp outn ibias cal pk0 pk1 vccctle vdd 0  ctle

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

* operating point at the middle peaking code
op
let ictle_ma = i(Vctle) * 1000
let outcm    = (v(outp) + v(outn)) / 2
let outcm_below_vcc = v(vcc) - outcm
let vce_pair = v(xctle.colp) - v(xctle.emp)
let vce_cas  = v(outn) - v(xctle.colp)
let vbe_pair = v(inp) - v(xctle.emp)
let vbe_cas  = v(xctle.vcas) - v(xctle.colp)
let vds_tail = v(xctle.emp)
let vref_v   = v(vref)
let off_vds_cal = v(xctle.calsrc)
print off_vds_cal vref_v ictle_ma outcm outcm_below_vcc vce_pair vce_cas vbe_pair vbe_cas vds_tail

* gain and peaking for each code
foreach code 0 1 2 3
  if $code eq 0
    alter Vpk0 dc = 0
    alter Vpk1 dc = 0
  end
  if $code eq 1
    alter Vpk0 dc = $&v(vdd)
    alter Vpk1 dc = 0
  end
  if $code eq 2
    alter Vpk0 dc = 0
    alter Vpk1 dc = $&v(vdd)
  end
  if $code eq 3
    alter Vpk0 dc = $&v(vdd)
    alter Vpk1 dc = $&v(vdd)
  end
  ac dec 40 10e6 40e9
  let gain = db(v(outp) - v(outn))
  meas ac gain_dc    find gain at=10e6
  meas ac gain_8g    find gain at=8e9
  meas ac gain_peak  max  gain
  let gain_knee = gain_peak - 0.01
  meas ac freq_peak  when gain=gain_knee cross=1
  let peaking_8g = gain_8g - gain_dc
  let freq_peak_ghz = freq_peak / 1e9
  echo "gain_dc_code$code = $&gain_dc"
  echo "peaking_8g_code$code = $&peaking_8g"
  echo "gain_peak_code$code = $&gain_peak"
  echo "freq_peak_ghz_code$code = $&freq_peak_ghz"
  destroy
end

* input capacitance per side at 8 GHz, differential drive
ac lin 1 8e9 8e9
let cin_ff = imag(-i(Vinp) / v(inp)) / (2 * pi * 8e9) * 1e15
print cin_ff
destroy

* cal: tails off, outputs must be equal at the normal common mode
alter Vcal dc = $&v(vdd)
op
let cal_outdiff_mv = (v(outp) - v(outn)) * 1000
let cal_outcm = (v(outp) + v(outn)) / 2
let cal_outcm_below_vcc = v(vcc) - cal_outcm
let cal_ictle_ma = i(Vctle) * 1000
let cal_vds_lv = v(xctle.calsrc)
print cal_outdiff_mv cal_outcm cal_outcm_below_vcc cal_ictle_ma cal_vds_lv
.endc
.end

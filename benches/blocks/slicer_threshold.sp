slicer threshold against DAC code
* ============================================================================
* slicer_threshold.sp   slicer threshold against DAC code
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
.include ../../circuits/slicer/th_dac.sp
.include ../../circuits/slicer/slicer.sp

* ----------------------------------------------------------------------------
* Supplies, bias, code and input
* ----------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vslicer vcc     vccs    0
Vvdd    vdd     0       {vdd}
Iref    vdd     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

Vd0     d0      0       0
Vd1     d1      0       0
Vd2     d2      0       0
Vd3     d3      0       0
Vd4     d4      0       0
Vd5     d5      0       0
Vd6     d6      0       0
Vd7     d7      0       0
Vd8     d8      0       0

* The clock rests low, so the master latch is transparent and its outputs
* cross where the preamp, gain stage and master track pair balance. That
* crossing is the static threshold.
Vckp    sckp    0       {vcc - 1.17}
Vckn    sckn    0       {vcc - 0.83}
Rckp    sckp    ckp     50
Rckn    sckn    ckn     50

* 50 ohm per side, n side at vcc - 0.45 V
Vinp    sinp    0       {vcc - 0.45}
Vinn    sinn    0       {vcc - 0.45}
Rinp    sinp    inp     50
Rinn    sinn    inn     50

Xdut    inp inn ckp ckn outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 ibias vccs vdd 0  slicer

* three decoder input pairs per side
XQl1p   loadn   outp    load1   0  npn13G2 Nx=1
XQl1n   loadp   outn    load1   0  npn13G2 Nx=1
XQl2p   loadn   outp    load2   0  npn13G2 Nx=1
XQl2n   loadp   outn    load2   0  npn13G2 Nx=1
XQl3p   loadn   outp    load3   0  npn13G2 Nx=1
XQl3n   loadp   outn    load3   0  npn13G2 Nx=1
Rl1     load1   0       3k
Rl2     load2   0       3k
Rl3     load3   0       3k
XRlp    vcc     loadp   0  rppd w=2u l=1.1u
XRln    vcc     loadn   0  rppd w=2u l=1.1u

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Threshold at each code
* ----------------------------------------------------------------------------
* Code v runs from -256 to 255. d8 high selects the negative side, where
* the magnitude bits carry -(v + 1). The input is swept 40 mV either side
* of v x 1.6 mV and the crossing is interpolated. Pairs of codes across the
* carries of bits 5, 6 and 7 and across zero give the worst step widths.
* Every analysis opens a new plot, so the results live in the const plot.
* A failed analysis leaves an empty plot and a failed measure keeps its old
* value, so both are checked and end the run without figures.
set failed = 0
setplot const
let opdone = 0
op
let opdone = length(v(vdd))
if opdone = 0
  echo "slicer_threshold: operating point failed, no figures"
  quit 1
end
let supply  = v(vdd)
let inputcm = v(sinn)
set supplyvalue  = $&supply
set inputcmvalue = $&inputcm
setplot const
let vddlevel   = $supplyvalue
let commonmode = $inputcmvalue

compose codes values (-256) (-192) (-129) (-128) (-65) (-64) (-33) (-32) (-1) 0 31 32 63 64 127 128 191 255
let thresholds = codes*0
let index      = 0
while index < length(codes)
  setplot const
  let code      = codes[index]
  let magnitude = code
  let negative  = 0
  if code < 0
    let magnitude = -1 - code
    let negative  = 1
  end
  foreach k 0 1 2 3 4 5 6 7
    let level = vddlevel*(floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1)))
    alter Vd$k dc = $&level
  end
  let level = vddlevel*negative
  alter Vd8 dc = $&level
  let sweepstart = commonmode + 0.0016*code - 0.04
  let sweepstop  = commonmode + 0.0016*code + 0.04
  dc Vinp $&sweepstart $&sweepstop 0.5m
  if length(v(vdd)) < 161
    setplot const
    echo "slicer_threshold: sweep failed at code $&code"
    set failed = 1
    break
  end
  let indiff     = v(sinp) - v(sinn)
  let masterdiff = v(xdut.mp) - v(xdut.mn)
  let crossing   = 9
  meas dc crossing find indiff when masterdiff = 0
  if crossing gt 8
    setplot const
    echo "slicer_threshold: no crossing at code $&code"
    set failed = 1
    break
  end
  let thresholdmv = 1000*crossing
  set thresholdtext = $&thresholdmv
  setplot const
  let thresholds[index] = $thresholdtext
  echo "threshold_mv_code_$&code = $thresholdtext"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Step, linearity and the widest steps
* ----------------------------------------------------------------------------
* A least-squares line through all codes gives the step and the static
* offset, the largest distance from it the INL. Steps are compared at the
* carries of bits 5, 6 and 7 and across zero.
if $failed = 1
  echo "slicer_threshold: no figures"
  quit 1
end
let count     = length(codes)
let sumx      = count*mean(codes)
let sumy      = count*mean(thresholds)
let sumxx     = count*mean(codes*codes)
let sumxy     = count*mean(codes*thresholds)
let step_mv   = (count*sumxy - sumx*sumy)/(count*sumxx - sumx*sumx)
let intercept = (sumy - step_mv*sumx)/count
let inl_mv    = maximum(abs(thresholds - intercept - step_mv*codes))
compose lower values 2 4 6 8 12 14
let dnl_lsb = 0
let index   = 0
while index < length(lower)
  let first  = lower[index]
  let width  = (thresholds[first + 1] - thresholds[first])/step_mv - 1
  let dnl_lsb = dnl_lsb + (abs(width) gt dnl_lsb)*(abs(width) - dnl_lsb)
  let index  = index + 1
end
let highest = thresholds[17]
let lowest  = thresholds[0]

echo "step_mv = $&step_mv"
echo "offset_static_mv = $&intercept"
echo "inl_mv = $&inl_mv"
echo "dnl_max_lsb = $&dnl_lsb"
echo "threshold_max_mv = $&highest"
echo "threshold_min_mv = $&lowest"
.endc

.end

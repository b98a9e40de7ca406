cm_shifter_window: cm_ok thresholds against the input common mode
* ============================================================================
* cm_shifter_window.sp   cm_ok window thresholds
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------------
.include ../../circuits/frontend/cm_shifter.sp

.param vref_bench=1.33

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
* The inputs are held by stiff sources, so the loop saturates and only the
* window detector responds to the swept common mode.
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Iref    vdd    ibias  100u
XMunit  ibias  ibias  0      0    sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vvref   vref   0      {vref_bench}
Ven     en     0      {vdd}
Vinp    inp    0      {vref_bench}
Vinn    inn    0      {vref_bench}
Vpadp   padp   0      {vref_bench}
Vpadn   padn   0      {vref_bench}
Xshift  padp   padn   inp inn vref ibias en cm_ok vcc vdd 0 cm_shifter

.control
set num_threads=1
op
let vr = v(vref)
set vrefvalue = $&vr
setplot const
let npoints = 161
let offsets = vector(npoints)*0.0005 - 0.04
let okv = vector(npoints)
let k = 0
while k < npoints
  let vin = $vrefvalue + offsets[k]
  alter Vinp dc = $&vin
  alter Vinn dc = $&vin
  alter Vpadp dc = $&vin
  alter Vpadn dc = $&vin
  op
  let okv[k] = v(cm_ok)
  let k = k + 1
end
* thresholds are the first and last offsets where cm_ok is above vdd/2
let low = 1
let high = -1
let k = 0
while k < npoints
  if okv[k] > 0.5
    if offsets[k] < low
      let low = offsets[k]
    end
    if offsets[k] > high
      let high = offsets[k]
    end
  end
  let k = k + 1
end
let window_low_mv = 1000*low
let window_high_mv = 1000*high
echo window_low_mv = $&window_low_mv
echo window_high_mv = $&window_high_mv
.endc

.end

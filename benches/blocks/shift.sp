shift: CTLE input common mode against vref over the far-end common mode
* ============================================================================
* shift.sp   far-end common-mode sweep of the input shifter
* ============================================================================

* ----------------------------------------------------------------------------
* models (the sign-off tool replaces the .lib lines of this block)
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* Emitter nodes above switched-off pairs float at the operating point, and
* some mismatch samples then fail it. A 10 Gohm shunt on every node holds them.
.option rshunt=1e10

* ----------------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------------
.include ../../circuits/frontend/rx_pad.sp
.include ../../circuits/frontend/rx_term.sp
.include ../../circuits/frontend/cm_shifter.sp
.include ../../circuits/frontend/ctle.sp

* ----------------------------------------------------------------------------
* bench settings
* ----------------------------------------------------------------------------
* rcode is a termination count near the middle of the range, which r3..r0
* carry in Gray code. It carries no common-mode current, so the figures here
* do not depend on it. vref_bench stands for the rx_bias reference, which spans 1.31
* to 1.41 V over the four locked corners and falls to 1.21 V with fast HBTs
* at 110 C.
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rcode=10 vref_bench=1.33 rchannel=5

* ----------------------------------------------------------------------------
* supplies, bias and controls
* ----------------------------------------------------------------------------
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Iref    vdd    ibias  100u
XMunit  ibias  ibias  0      0    sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cibias  ibias  0      1p
Vvref   vref   0      {vref_bench}
Ven     en     0      {vdd}
Vcal    cal    0      0
Vpk0    pk0    0      0
Vpk1    pk1    0      {vdd}
Vr0     r0     0      {vdd*gray(rcode, 0)}
Vr1     r1     0      {vdd*gray(rcode, 1)}
Vr2     r2     0      {vdd*gray(rcode, 2)}
Vr3     r3     0      {vdd*gray(rcode, 3)}

* ----------------------------------------------------------------------------
* far end: 50 ohm source and the channel's DC resistance per side
* ----------------------------------------------------------------------------
Vfar    far    0      {vcm_far}
Vip     far    farp   0
Vin     far    farn   0
Rsrcp   farp   chp    50
Rsrcn   farn   chn    50
Rchp    chp    padp   {rchannel}
Rchn    chn    padn   {rchannel}

* ----------------------------------------------------------------------------
* receiver front end
* ----------------------------------------------------------------------------
Xpadp   padp   vcc    0      rx_pad
Xpadn   padn   vcc    0      rx_pad
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0                 rx_term
Xshift  padp   padn   inp inn vref ibias en cm_ok vcc vdd 0 cm_shifter
Xctle   inp    inn    outp outn ibias cal pk0 pk1 vcc vdd 0 ctle
Cwinp   inp    0      4f     ; estimated wire load
Cwinn   inn    0      4f     ; estimated wire load
Cloadp  outp   0      60f
Cloadn  outn   0      60f

* ----------------------------------------------------------------------------
* sweep and figures
* ----------------------------------------------------------------------------
* Upward sweeps lost the operating point between two points near a 0.4 V far
* end in mismatch samples at cold, so the sweep runs downward in 0.05 V steps.
.control
set num_threads=1
dc Vfar 1.5 0.3 -0.05

let err = (v(inp) + v(inn))/2 - v(vref)
let ishift = abs(i(Vip))
let npoints = length(err)
echo points = $&npoints

* offset is taken where the output stage carries the least current
let kmin = 0
let k = 0
while k < npoints
  if ishift[k] < ishift[kmin]
    let kmin = k
  end
  let k = k + 1
end
let offset = err[kmin]
let static = abs(err - offset)

* loop gain from the slope of the error against the far-end common mode
let gain = vector(npoints - 1)
let k = 0
while k < npoints - 1
  let slope = abs(err[k+1] - err[k])/0.05
  let gain[k] = 1/max(slope, 1e-9) - 1
  let k = k + 1
end

let cm_error_mv = 1000*vecmax(abs(err))
let cm_static_mv = 1000*vecmax(static)
let cm_offset_mv = 1000*offset
let shift_ma_max = 1000*vecmax(ishift)
let loop_gain_min = vecmin(gain)
let cm_ok_min = vecmin(v(cm_ok))
echo cm_error_mv = $&cm_error_mv
echo cm_static_mv = $&cm_static_mv
echo cm_offset_mv = $&cm_offset_mv
echo shift_ma_max = $&shift_ma_max
echo loop_gain_min = $&loop_gain_min
echo cm_ok_min = $&cm_ok_min
print v(far) err ishift v(xshift.n2) v(xshift.vs) v(xshift.nr) v(cm_ok)
.endc

.end

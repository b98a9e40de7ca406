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
.include ../../circuits/frontend/rx_frontend.sp
.include ../../circuits/bias/rx_bias.sp
.include ../parts/bench_bias.sp

* ----------------------------------------------------------------------------
* bench settings
* ----------------------------------------------------------------------------
* rcode is a termination count near the middle of the range, which r3..r0
* carry in Gray code. It carries no common-mode current, so the figures here
* do not depend on it. vref comes from rx_bias, so it follows the corner: 1.31
* to 1.41 V over the four locked corners and 1.21 V with fast HBTs at 110 C.
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rcode=10 rchannel=5

* ----------------------------------------------------------------------------
* supplies, bias and controls
* ----------------------------------------------------------------------------
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Iref    vdd    ibias  100u
XMunit  ibias  ibias  0      0    sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cibias  ibias  0      1p
Xref    iref   rcal   vdd    0      bench_bias
Xbias   iref   en     vref   ib_clk ib_data ib_dac vcc vdd 0 rx_bias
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
Ein     farn   far    far    farp   1
Rsrcp   farp   chp    50
Rsrcn   farn   chn    50
Rchp    chp    padp   {rchannel}
Rchn    chn    padn   {rchannel}

* ----------------------------------------------------------------------------
* receiver front end
* ----------------------------------------------------------------------------
Xpadp   padp   vcc    0      rx_pad
Xpadn   padn   vcc    0      rx_pad
Xfe     padp padn outp outn r0 r1 r2 r3 vref ibias en cal cm_ok pk0 pk1 vcc vdd 0 rx_frontend
Cloadp  outp   0      60f
Cloadn  outn   0      60f

* ----------------------------------------------------------------------------
* sweep and figures
* ----------------------------------------------------------------------------
* Upward sweeps lost the operating point between two points near a 0.4 V far
* end in mismatch samples at cold, so the sweep runs downward in 0.05 V steps.
* It runs twice in one analysis, with the transmitter idle and then held at
* its top level (Vip at -0.4 V lifts padp and Ein lowers padn as far), which
* costs far fewer iterations than a second analysis. The common-mode figures
* take the idle half and the sg13_lv figure takes both.
.control
set num_threads=1
dc Vfar 1.5 0.3 -0.05 Vip 0 -0.4 -0.4

let all_points = length(v(far))
let npoints = all_points/2
let last = npoints - 1
let err_all = (v(xfe.inp) + v(xfe.inn))/2 - v(vref)
let ishift_all = abs(i(Vip))
let ok_all = v(cm_ok)
let err = err_all[0,last]
let ishift = ishift_all[0,last]
let cm_ok_idle = ok_all[0,last]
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

* differential offset that the source and sink mismatch leave at the CTLE input
let diff_all = v(xfe.inp) - v(xfe.inn)
let diff = diff_all[0,last]
let diff_offset_mv = 1000*vecmax(abs(diff))

let cm_error_mv = 1000*vecmax(abs(err))
let cm_static_mv = 1000*vecmax(static)
let cm_offset_mv = 1000*offset
let shift_ma_max = 1000*vecmax(ishift)
let loop_gain_min = vecmin(gain)
let cm_ok_min = vecmin(cm_ok_idle)
echo cm_error_mv = $&cm_error_mv
echo cm_static_mv = $&cm_static_mv
echo cm_offset_mv = $&cm_offset_mv
echo shift_ma_max = $&shift_ma_max
echo loop_gain_min = $&loop_gain_min
echo cm_ok_min = $&cm_ok_min
echo diff_offset_mv = $&diff_offset_mv
print err ishift

* sg13_lv terminals
* The largest difference between any two terminals of any sg13_lv device in
* cm_shifter over both halves. The two sides mirror each other, so the other
* data polarity adds nothing. spread() is the largest minus the smallest of a
* device's four terminal voltages. A define argument that shares a vector's
* name reads the vector, so the arguments have names that no node has.
define top(lv_x, lv_y) (lv_x + lv_y + abs(lv_x - lv_y))/2
define low(lv_x, lv_y) (lv_x + lv_y - abs(lv_x - lv_y))/2
define spread(lv_d, lv_g, lv_s, lv_b) top(top(lv_d, lv_g), top(lv_s, lv_b)) - low(low(lv_d, lv_g), low(lv_s, lv_b))

let lv = 0*v(far)
let lv = top(lv, spread(v(xfe.xshift.enb), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.enb), v(en), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.ema), v(ibias), v(xfe.xshift.tswa), 0))
let lv = top(lv, spread(v(xfe.xshift.emb), v(ibias), v(xfe.xshift.tswb), 0))
let lv = top(lv, spread(v(xfe.xshift.tswa), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.tswb), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.dp), v(xfe.xshift.n2), v(xfe.xshift.vs), v(xfe.xshift.vs)))
let lv = top(lv, spread(v(xfe.inp), v(xfe.xshift.vcg), v(xfe.xshift.dp), v(xfe.xshift.dp)))
let lv = top(lv, spread(v(xfe.xshift.dn), v(xfe.xshift.n2), v(xfe.xshift.vs), v(xfe.xshift.vs)))
let lv = top(lv, spread(v(xfe.inn), v(xfe.xshift.vcg), v(xfe.xshift.dn), v(xfe.xshift.dn)))
let lv = top(lv, spread(v(xfe.xshift.vcg), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.cgd), v(ibias), v(xfe.xshift.cgsw), 0))
let lv = top(lv, spread(v(xfe.xshift.cgsw), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.nr), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.nr), v(xfe.xshift.enb), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.ws2), v(ibias), v(xfe.xshift.wssw), 0))
let lv = top(lv, spread(v(xfe.xshift.wr3), v(ibias), v(xfe.xshift.wrsw), 0))
let lv = top(lv, spread(v(xfe.xshift.wssw), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.wrsw), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.pb), v(ibias), v(xfe.xshift.pbsw), 0))
let lv = top(lv, spread(v(xfe.xshift.pbsw), v(en), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.pb), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.ht), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.hm), v(xfe.xshift.wr1), v(xfe.xshift.ht), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.ho), v(xfe.xshift.ws2), v(xfe.xshift.ht), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.hm), v(xfe.xshift.hm), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.ho), v(xfe.xshift.hm), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.lt), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.lm), v(xfe.xshift.ws2), v(xfe.xshift.lt), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.lo), v(xfe.xshift.wr3), v(xfe.xshift.lt), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.lm), v(xfe.xshift.lm), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.lo), v(xfe.xshift.lm), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.hx), v(xfe.xshift.ho), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.hx), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.lx), v(xfe.xshift.lo), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.lx), v(xfe.xshift.pb), v(vdd), v(vdd)))
let lv = top(lv, spread(v(cm_ok), v(xfe.xshift.hx), 0, 0))
let lv = top(lv, spread(v(cm_ok), v(xfe.xshift.lx), 0, 0))
let lv = top(lv, spread(v(cm_ok), v(xfe.xshift.enb), 0, 0))
let lv = top(lv, spread(v(xfe.xshift.ok1), v(xfe.xshift.hx), v(vdd), v(vdd)))
let lv = top(lv, spread(v(xfe.xshift.ok2), v(xfe.xshift.lx), v(xfe.xshift.ok1), v(vdd)))
let lv = top(lv, spread(v(cm_ok), v(xfe.xshift.enb), v(xfe.xshift.ok2), v(vdd)))
let lv_terminal_max_v = vecmax(lv)

* A sweep that stopped short has fewer points, and the halves must be equal
if all_points eq 50
  echo lv_terminal_max_v = $&lv_terminal_max_v
else
  echo error: the far-end sweep did not run to its end
end
.endc

.end

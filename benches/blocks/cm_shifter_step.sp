cm_shifter_step: common-mode loop response to far-end steps
* ============================================================================
* cm_shifter_step.sp   common-mode loop step response
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------------
.include ../../circuits/frontend/rx_pad.sp
.include ../../circuits/frontend/rx_term.sp
.include ../../circuits/frontend/cm_shifter.sp
.include ../../circuits/frontend/ctle.sp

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
Vcal    cal    0      0
Vpk0    pk0    0      0
Vpk1    pk1    0      {vdd}
Vr0     r0     0      {vdd*gray(rcode, 0)}
Vr1     r1     0      {vdd*gray(rcode, 1)}
Vr2     r2     0      {vdd*gray(rcode, 2)}
Vr3     r3     0      {vdd*gray(rcode, 3)}

* enable at 20 ns, far end 0.3 V, steps to 1.5 V at 100 ns and back at 200 ns
Ven     en     0      pwl(0 0 20n 0 20.1n {vdd})
Vfar    far    0      pwl(0 0.3 100n 0.3 100.2n 1.5 200n 1.5 200.2n 0.3)
Rsrcp   far    chp    50
Rsrcn   far    chn    50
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
* run and figures
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20p 300n
let err = 1000*((v(inp) + v(inn))/2 - v(vref))
meas tran err_before_up   find err at=99n
meas tran err_before_down find err at=199n
meas tran err_end         find err at=299n
meas tran peak_up   max err from=100n to=200n
meas tran dip_up    min err from=100n to=200n
meas tran peak_down max err from=200n to=300n
meas tran dip_down  min err from=200n to=300n
meas tran okrise    when v(cm_ok)=0.6 rise=1
meas tran settle_up   when err=5 fall=last from=100n to=200n
meas tran settle_down when err=-5 rise=last from=200n to=300n
let enable_to_ok_ns = (okrise - 20.1e-9)*1e9
let settle_up_ns = (settle_up - 100e-9)*1e9
let settle_down_ns = (settle_down - 200e-9)*1e9
echo enable_to_ok_ns = $&enable_to_ok_ns
echo settle_up_ns = $&settle_up_ns
echo settle_down_ns = $&settle_down_ns
.endc

.end

rl: differential return loss at the receiver pads
* ============================================================================
* rl.sp   differential return loss of the pads and front end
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
.include ../../circuits/frontend/term_cal.sp

* ----------------------------------------------------------------------------
* bench settings
* ----------------------------------------------------------------------------
* rcode is the termination count, which r3..r0 carry in Gray code as rx_core
* sends it. The deck sets it by the term_cal search against the bench's
* 500 ohm rcal before the sweep.
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rcode=8 vref_bench=1.33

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
* port: 50 ohm per side at the far-end common mode
* ----------------------------------------------------------------------------
Vportp  srcp   0      dc {vcm_far} ac 0.5
Vportn  srcn   0      dc {vcm_far} ac 0.5 180
Rportp  srcp   padp   50
Rportn  srcn   padn   50

* ----------------------------------------------------------------------------
* receiver front end
* ----------------------------------------------------------------------------
Xpadp   padp   vcc    0      rx_pad
Xpadn   padn   vcc    0      rx_pad
Xfe     padp padn outp outn r0 r1 r2 r3 vref ibias en cal cm_ok pk0 pk1 vcc vdd 0 rx_frontend
Cloadp  outp   0      60f
Cloadn  outn   0      60f

* ----------------------------------------------------------------------------
* pad common-mode buffer
* ----------------------------------------------------------------------------
* The termination centre tap is not a port of rx_frontend, so the replica's
* pad common mode comes from a divider with 40 kohm arms on the pads, whose
* loading is part of the figure. The replica draws about 75 uA, which the
* divider cannot carry, so a kit-device amplifier buffers it. The divider takes half
* the common mode (0.18 to 0.75 V), where a pmos pair from vcc works at every
* corner, and the amplifier has a gain of 2. Its output stage is a fixed
* pull-up and an nmos sink, because a pmos output device needs a gate drive
* near vcc that the pair cannot give.
.subckt cm_buffer padp padn out vcc vss
XRdp    padp   half   vss  rhigh w=0.5u l=13.3u ; 40 kohm, short for about 1 fF on the pad
XRdn    padn   half   vss  rhigh w=0.5u l=13.3u
XRdg    half   vss    vss  rhigh w=0.5u l=13.3u m=2 ; the two pad arms in parallel, so half is exactly half
XRf1    out    fb     vss  rhigh w=0.5u l=66.5u ; 200 kohm pair, gain of 2
XRf2    fb     vss    vss  rhigh w=0.5u l=66.5u
XRb     bias   vss    vss  rhigh w=0.5u l=26u   ; about 20 uA reference
XMb     bias   bias   vcc  vcc  sg13_hv_pmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt     tail   bias   vcc  vcc  sg13_hv_pmos w=4u  l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMa     xa     fb     tail vcc  sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMc     xo     half   tail vcc  sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMma    xa     xa     vss  vss  sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMmc    xo     xa     vss  vss  sg13_hv_nmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMu     out    bias   vcc  vcc  sg13_hv_pmos w=4u  l=1u m=12 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 240 uA pull-up, above the replica current at every corner
XMs     out    xo     vss  vss  sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u ; sinks the rest
XCm     xo     out    cap_cmim w=20u l=20u      ; Miller compensation
.ends cm_buffer

Xcm     padp   padn   padcm  vcc  0      cm_buffer

* ----------------------------------------------------------------------------
* termination calibration
* ----------------------------------------------------------------------------
Ical    vdd    iref   20u
Rcal    rcal   0      500
Xcal    rcal   padcm  r0 r1 r2 r3 iref cmp vcc vdd 0 term_cal

* ----------------------------------------------------------------------------
* code search, sweep and figure
* ----------------------------------------------------------------------------
.control
set num_threads=1

* four steps from the top bit, kept while cmp says the termination is high
set code = 0
set weight = 8
while $weight > 0
  let trial = $code + $weight
  set trial = $&trial
  alterparam rcode = $trial
  reset
  op
  let high = v(cmp) gt v(vdd)/2
  echo search trial $trial cmp $&high
  if high
    set code = $trial
  end
  let half = floor($weight/2)
  set weight = $&half
end
alterparam rcode = $code
reset
op
let tap_error_mv = 1000*(v(padcm) - (v(padp) + v(padn))/2)
let tap_off = abs(tap_error_mv) gt 10
set tap_off = $&tap_off
echo rcode = $code
echo tap_error_mv = $&tap_error_mv

ac dec 50 10e6 8e9
let zd = (v(padp) - v(padn))/(-i(Vportp))
let sdd11 = (zd - 100)/(zd + 100)
let sdd11_mag = db(sdd11)
let sdd11_db = vecmax(sdd11_mag)
let npoints = length(sdd11_mag)
let rdiff_low = real(zd[0])
let sdd11_8g_db = sdd11_mag[npoints-1]
echo rdiff_low = $&rdiff_low

* The search is void if the buffer did not hold the pad common mode.
if $tap_off eq 1
  echo error: the replica common mode is more than 10 mV off the pads
else
  echo sdd11_8g_db = $&sdd11_8g_db
  echo sdd11_db = $&sdd11_db
end
.endc

.end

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

* ----------------------------------------------------------------------------
* bench settings
* ----------------------------------------------------------------------------
* rcode is the termination code, 9 being nominal at tt. A negative rcode makes
* the deck pick the code whose differential resistance at 10 MHz is nearest
* 100 ohm, as the calibration would.
.param rcode=9 vref_bench=1.33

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
Vcode   code   0      {max(rcode,0)}
Vr0     r0     0      {vdd*(max(rcode,0)-2*floor(max(rcode,0)/2))}
Vr1     r1     0      {vdd*(floor(max(rcode,0)/2)-2*floor(max(rcode,0)/4))}
Vr2     r2     0      {vdd*(floor(max(rcode,0)/4)-2*floor(max(rcode,0)/8))}
Vr3     r3     0      {vdd*floor(max(rcode,0)/8)}
Vsearch search 0      {rcode < 0 ? 1 : 0}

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
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0                 rx_term
Xshift  padp   padn   inp inn vref ibias en cm_ok vcc vdd 0 cm_shifter
Xctle   inp    inn    outp outn ibias cal pk0 pk1 vcc vdd 0 ctle
Cwinp   inp    0      4f     ; estimated wire load
Cwinn   inn    0      4f     ; estimated wire load
Cloadp  outp   0      60f
Cloadn  outn   0      60f

* ----------------------------------------------------------------------------
* code search, sweep and figure
* ----------------------------------------------------------------------------
.control
set num_threads=1
op
let searching = v(search)
let code = v(code)
set code = $&code
if searching > 0.5
  set bestdev = 1e9
  set c = 0
  while $c < 16
    alterparam rcode = $c
    reset
    ac lin 1 10e6 10e6
    let zd = real((v(padp) - v(padn))/(-i(Vportp)))
    let dev = abs(zd - 100)
    echo code $c rdiff $&zd
    if dev < $bestdev
      set bestdev = $&dev
      set code = $c
    end
    let next = $c + 1
    set c = $&next
  end
  alterparam rcode = $code
  reset
end
echo rcode = $code

ac dec 50 10e6 8e9
let zd = (v(padp) - v(padn))/(-i(Vportp))
let sdd11 = (zd - 100)/(zd + 100)
let sdd11_mag = db(sdd11)
let sdd11_db = vecmax(sdd11_mag)
let npoints = length(sdd11_mag)
let rdiff_low = real(zd[0])
let sdd11_8g_db = sdd11_mag[npoints-1]
echo rdiff_low = $&rdiff_low
echo sdd11_8g_db = $&sdd11_8g_db
echo sdd11_db = $&sdd11_db
.endc

.end

rx_term_table: termination code against differential resistance
* ============================================================================
* rx_term_table.sp   termination code table at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------------
.include ../../circuits/frontend/rx_term.sp

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
* The pads sit at the common mode that the shifter leaves on them, the far-end
* common mode plus 55 ohm times the shift current (vref 1.33 V, Rs 800 ohm).
.param rcode=0 padcm={0.936*vcm_far+0.085}
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      {vdd*(rcode-2*floor(rcode/2))}
Vr1     r1     0      {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Vr2     r2     0      {vdd*(floor(rcode/4)-2*floor(rcode/8))}
Vr3     r3     0      {vdd*floor(rcode/8)}
Vp      padp   0      dc {padcm+0.05} ac 0.5
Vn      padn   0      dc {padcm-0.05} ac 0.5 180
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0 rx_term

.control
set num_threads=1
set code = 0
set bestdev = 1e9
set c = 0
while $c < 16
  alterparam rcode = $c
  reset
  op
  let rdiff = -0.1/i(Vp)
  let dev = abs(rdiff - 100)
  if dev < $bestdev
    set bestdev = $&dev
    set code = $c
    set bestr = $&rdiff
  end
  echo code $c rdiff $&rdiff
  ac lin 1 8e9 8e9
  let cse = imag(-i(Vp)/0.5)/(2*pi*8e9)*1e15
  echo code $c cside_ff $&cse
  let next = $c + 1
  set c = $&next
end
echo nominal_code = $code
echo rdiff_nominal = $bestr
.endc

.end

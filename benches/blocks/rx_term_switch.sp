rx_term_switch: termination during a code step with skewed bits
* ============================================================================
* rx_term_switch.sp   termination through a 7 to 8 code step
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
* The code steps from 7 (0111) to 8 (1000) at 2 ns with r3 rising 30 ps before
* the low bits fall, so that the decoder sees code 15 for 30 ps on the way.
.param skew=30p
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      pwl(0 {vdd} {2n+skew} {vdd} {2n+skew+20p} 0)
Vr1     r1     0      pwl(0 {vdd} {2n+skew} {vdd} {2n+skew+20p} 0)
Vr2     r2     0      pwl(0 {vdd} {2n+skew} {vdd} {2n+skew+20p} 0)
Vr3     r3     0      pwl(0 0 2n 0 2.02n {vdd})
Vp      srcp   0      {vcm_far+0.1}
Vn      srcn   0      {vcm_far-0.1}
Rp      srcp   padp   50
Rn      srcn   padn   50
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0 rx_term

.control
set num_threads=1
tran 2p 6n
let rdiff = (v(padp) - v(padn))/((v(srcp) - v(padp))/50)
meas tran rdiff_before find rdiff at=1.9n
meas tran rdiff_after  find rdiff at=5.9n
meas tran rdiff_min    min  rdiff from=1.9n to=5.9n
meas tran rdiff_max    max  rdiff from=1.9n to=5.9n
let dip = rdiff_after - rdiff_min
let bump = rdiff_max - rdiff_before
echo rdiff_before = $&rdiff_before
echo rdiff_after = $&rdiff_after
echo undershoot_ohm = $&dip
echo overshoot_ohm = $&bump
.endc

.end

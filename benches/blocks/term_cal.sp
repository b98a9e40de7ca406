term_cal: termination replica code table and binary search
* ============================================================================
* term_cal.sp   termination replica against rcal at one corner
* ============================================================================

* ----------------------------------------------------------------------------
* models
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* cells
* ----------------------------------------------------------------------------
.include ../../circuits/frontend/rx_term.sp
.include ../../circuits/frontend/term_cal.sp
.include ../parts/bench_bias.sp

* ----------------------------------------------------------------------------
* bench
* ----------------------------------------------------------------------------
* The pads and the replica sit at the common mode that the shifter leaves on
* the pads, the far-end common mode plus 55 ohm times the shift current.
.param rcode=8 padcm={0.936*vcm_far+0.085}
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      {vdd*(rcode-2*floor(rcode/2))}
Vr1     r1     0      {vdd*(floor(rcode/2)-2*floor(rcode/4))}
Vr2     r2     0      {vdd*(floor(rcode/4)-2*floor(rcode/8))}
Vr3     r3     0      {vdd*floor(rcode/8)}
Vcm     padcm  0      {padcm}
Xbias   iref   rcal   vdd    0      bench_bias current=20u resistance=500
Vvcct   vcct   0      {vcc}
Vvddt   vddt   0      {vdd}
Xcal    rcal   padcm  r0 r1 r2 r3 iref cmp vcct vddt 0 term_cal
Vp      padp   0      {padcm+0.05}
Vn      padn   0      {padcm-0.05}
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0 rx_term

* ----------------------------------------------------------------------------
* code table and search
* ----------------------------------------------------------------------------
* The replica resistance is its drop over the rcal current, which is the
* replica current, scaled by the bench's 500 ohm to 100 ohm.
.control
set num_threads=1
let rcal_ohm = 500
let scale = 5

set c = 0
while $c < 16
  alterparam rcode = $c
  reset
  op
  let replica = (v(padcm) - v(xcal.rn))/(v(rcal)/rcal_ohm)/scale
  let rdiff = -0.1/i(Vp)
  let compare = v(cmp)/v(vddt)
  let sense = 1000*(v(xcal.s1) - v(xcal.s2))
  echo code $c replica_ohm $&replica rx_term_ohm $&rdiff cmp $&compare sense_mv $&sense
  let next = $c + 1
  set c = $&next
end

* four steps from the top bit, kept while cmp says the termination is high
set code = 0
set weight = 8
while $weight > 0
  let trial = $code + $weight
  set trial = $&trial
  alterparam rcode = $trial
  reset
  op
  let high = v(cmp) gt v(vddt)/2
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
let term = -0.1/i(Vp)
let replica = (v(padcm) - v(xcal.rn))/(v(rcal)/rcal_ohm)/scale
let supply = -i(Vvcct) - i(Vvddt) - i(Vcm) + 20e-6
echo term_code = $code
echo term_ohm = $&term
echo replica_ohm = $&replica
echo term_cal_current = $&supply
.endc

.end

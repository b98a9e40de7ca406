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
* r3..r0 carry the Gray code of the count rcode, as rx_core sends it
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rcode=8 far={vcm_far} padcm={0.936*far+0.085} rcal_tol=0
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      {vdd*gray(rcode, 0)}
Vr1     r1     0      {vdd*gray(rcode, 1)}
Vr2     r2     0      {vdd*gray(rcode, 2)}
Vr3     r3     0      {vdd*gray(rcode, 3)}
Vcm     padcm  0      {padcm}
Xbias   iref   rcal   vdd    0      bench_bias current=20u resistance=500 tolerance={rcal_tol}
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
* replica current, scaled by the bench's 500 ohm to 100 ohm. The table and the
* search run with rcal at the bottom, the middle and the top of its 1 % band.
.control
set num_threads=1
let scale = 5

foreach tol -0.01 0 0.01
  alterparam rcal_tol = $tol
  let rcal_ohm = 500*(1 + $tol)

  set c = 0
  while $c < 16
    alterparam rcode = $c
    reset
    op
    let replica = (v(padcm) - v(xcal.rn))/(v(rcal)/rcal_ohm)/scale
    let rdiff = -0.1/i(Vp)
    let compare = v(cmp)/v(vddt)
    let sense = 1000*(v(xcal.s1) - v(xcal.s2))
    echo rcal_tol $tol code $c replica_ohm $&replica rx_term_ohm $&rdiff cmp $&compare sense_mv $&sense
    let next = $c + 1
    set c = $&next
  end

* four steps from the top bit, kept while cmp says the termination is high
  set code = 0
  set weight = 8
  set rises = 0
  set falls = 0
  while $weight > 0
    let trial = $code + $weight
    set trial = $&trial
    alterparam rcode = $trial
    reset
    op
    let high = v(cmp) gt v(vddt)/2
    echo rcal_tol $tol search trial $trial cmp $&high
    if high
      set code = $trial
      let count = $rises + 1
      set rises = $&count
    else
      let count = $falls + 1
      set falls = $&count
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
  echo rcal_tol $tol term_code = $code
  echo rcal_tol $tol term_ohm = $&term
  echo rcal_tol $tol replica_ohm = $&replica
  echo rcal_tol $tol term_cal_current = $&supply
  echo rcal_tol $tol search_rises = $rises search_falls = $falls
end

* ----------------------------------------------------------------------------
* search over the far-end common mode
* ----------------------------------------------------------------------------
* The same four steps at each far-end common mode and rcal tolerance. The
* termination at the picked code must lie within 95 to 105 ohm.
set termmin = 1e9
set termmax = 0
set outside = 0
foreach tol -0.01 0 0.01
  alterparam rcal_tol = $tol
  let rcal_ohm = 500*(1 + $tol)
  foreach vf 0.3 0.5 0.7 0.9 1.1 1.3 1.5
    alterparam far = $vf
    set code = 0
    set weight = 8
    while $weight > 0
      let trial = $code + $weight
      set trial = $&trial
      alterparam rcode = $trial
      reset
      op
      let high = v(cmp) gt v(vddt)/2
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
    echo rcal_tol $tol vcm_far $vf term_code $code term_ohm $&term replica_ohm $&replica
    if term < $termmin
      set termmin = $&term
    end
    if term > $termmax
      set termmax = $&term
    end
    if (term < 95) or (term > 105)
      let count = $outside + 1
      set outside = $&count
    end
  end
end
echo term_ohm_min = $termmin
echo term_ohm_max = $termmax
echo term_outside_band = $outside
.endc

.end

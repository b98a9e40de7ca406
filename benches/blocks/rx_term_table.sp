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
* r3..r0 carry the Gray code of the count rcode, as rx_core sends it
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rcode=0 far={vcm_far} padcm={0.936*far+0.085} swing=0.05
.param cmlow={0.936*0.3+0.085} cmhigh={0.936*1.5+0.085}
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      {vdd*gray(rcode, 0)}
Vr1     r1     0      {vdd*gray(rcode, 1)}
Vr2     r2     0      {vdd*gray(rcode, 2)}
Vr3     r3     0      {vdd*gray(rcode, 3)}
Vp      padp   0      dc {padcm+swing} ac 0.5
+                     pulse({cmlow+swing} {cmhigh+swing} 2n 0.3n 0.3n 10n 40n)
Vn      padn   0      dc {padcm-swing} ac 0.5 180
+                     pulse({cmlow-swing} {cmhigh-swing} 2n 0.3n 0.3n 10n 40n)
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0 rx_term

.control
set num_threads=1
set failures = 0

* ----------------------------------------------------------------------------
* code table at the corner's far-end common mode
* ----------------------------------------------------------------------------
* A failed operating point leaves the previous plot current, so every plot is
* dropped first and a stale result shows up as opgood = 0 in the const plot.
set code = 0
set bestdev = 1e9
set c = 0
while $c < 16
  alterparam rcode = $c
  reset
  destroy all
  let opgood = 0
  op
  let opgood = v(padp) gt -100
  if opgood = 0
    echo op_failed code $c
    let count = $failures + 1
    set failures = $&count
  else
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
  end
  let next = $c + 1
  set c = $&next
end
echo nominal_code = $code
echo rdiff_nominal = $bestr

* ----------------------------------------------------------------------------
* range and switch voltages over the far-end common mode
* ----------------------------------------------------------------------------
* Codes 0 and 15 bound the range. The worst lv voltage is the largest
* difference between any two terminals of a segment pmos (s_p, s_n, gate
* and well) with the pads at the top signal level, 178 mV either side.
set r0min = 1e9
set r15max = 0
set lvworst = 0
foreach vf 0.3 0.5 0.7 0.9 1.1 1.3 1.5
  alterparam far = $vf
  foreach c 0 15
    alterparam rcode = $c
    alterparam swing = 0.05
    reset
    destroy all
    let opgood = 0
    op
    let opgood = v(padp) gt -100
    if opgood = 0
      echo op_failed vcm_far $vf code $c
      let count = $failures + 1
      set failures = $&count
    else
      let rdiff = -0.1/i(Vp)
      set r$c = $&rdiff
    end

    alterparam swing = 0.178
    reset
    destroy all
    let opgood = 0
    op
    let opgood = v(padp) gt -100
    if opgood = 0
      echo op_failed vcm_far $vf code $c top level
      let count = $failures + 1
      set failures = $&count
    else
      let lv = 0
      foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let sp = v(xterm.s{$k}p)
        let sn = v(xterm.s{$k}n)
        let gate = v(xterm.pg{$k})
        let well = v(xterm.ctap)
        let lv = max(lv, abs(sp - gate))
        let lv = max(lv, abs(sn - gate))
        let lv = max(lv, abs(well - gate))
        let lv = max(lv, abs(sp - well))
        let lv = max(lv, abs(sn - well))
        let lv = max(lv, abs(sp - sn))
      end
      set lv$c = $&lv
      if lv > $lvworst
        set lvworst = $&lv
      end
    end
  end
  echo vcm_far $vf r_code0 $r0 r_code15 $r15 lv_code0 $lv0 lv_code15 $lv15
  if $r0 < $r0min
    set r0min = $r0
  end
  if $r15 > $r15max
    set r15max = $r15
  end
end
echo r_code0_min = $r0min
echo r_code15_max = $r15max
echo lv_pair_max = $lvworst

* ----------------------------------------------------------------------------
* switch voltages over a common-mode step
* ----------------------------------------------------------------------------
* The pad common mode steps from its lowest to its highest value in 0.3 ns
* and back 10 ns later, with the pads held at the top signal level. The gate
* rails must follow the tap, so the worst lv voltage stays at its static value.
set lvstep = 0
alterparam swing = 0.178
foreach c 10 15
  alterparam rcode = $c
  reset
  destroy all
  tran 5p 24n
  let lv = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let sp = v(xterm.s{$k}p)
    let sn = v(xterm.s{$k}n)
    let gate = v(xterm.pg{$k})
    let well = v(xterm.ctap)
    let lv = max(lv, vecmax(abs(sp - gate)))
    let lv = max(lv, vecmax(abs(sn - gate)))
    let lv = max(lv, vecmax(abs(well - gate)))
    let lv = max(lv, vecmax(abs(sp - well)))
    let lv = max(lv, vecmax(abs(sn - well)))
    let lv = max(lv, vecmax(abs(sp - sn)))
  end
  echo cm_step code $c lv_max $&lv
  if lv > $lvstep
    set lvstep = $&lv
  end
end
echo lv_step_max = $lvstep
echo op_failures = $failures
.endc

.end

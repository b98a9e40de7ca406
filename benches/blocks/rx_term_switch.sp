rx_term_switch: termination through single Gray-code steps
* ============================================================================
* rx_term_switch.sp   termination through single Gray-code steps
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
* The count steps from rfrom to rto at 2 ns. r3..r0 carry its Gray code as
* rx_core sends it, so a step of one moves exactly one line.
.func bit(n, i)  {floor(n/pow(2, i)) - 2*floor(n/pow(2, i+1))}
.func gray(n, i) {abs(bit(n, i) - bit(n, i+1))}
.param rfrom=7 rto=8
Vvcc    vcc    0      {vcc}
Vvdd    vdd    0      {vdd}
Vr0     r0     0      pwl(0 {vdd*gray(rfrom, 0)} 2n {vdd*gray(rfrom, 0)} 2.02n {vdd*gray(rto, 0)})
Vr1     r1     0      pwl(0 {vdd*gray(rfrom, 1)} 2n {vdd*gray(rfrom, 1)} 2.02n {vdd*gray(rto, 1)})
Vr2     r2     0      pwl(0 {vdd*gray(rfrom, 2)} 2n {vdd*gray(rfrom, 2)} 2.02n {vdd*gray(rto, 2)})
Vr3     r3     0      pwl(0 {vdd*gray(rfrom, 3)} 2n {vdd*gray(rfrom, 3)} 2.02n {vdd*gray(rto, 3)})
Vp      srcp   0      {vcm_far+0.1}
Vn      srcn   0      {vcm_far-0.1}
Rp      srcp   padp   50
Rn      srcn   padn   50
Xterm   padp   padn   r0 r1 r2 r3 vcc vdd 0 rx_term

* ----------------------------------------------------------------------------
* steps and figures
* ----------------------------------------------------------------------------
* Only the window from 1.9 to 6 ns is kept. A segment counts as switched when
* its nmos gate g moves by more than half of vcc. For every other segment the
* largest movement of its decoder output t, its gate g and its pmos gate pg
* over the window is the glitch.
.control
set num_threads=1
set worst_count_ok = 1
set worst_t_mv = 0
set worst_g_mv = 0
set worst_pg_mv = 0

foreach from 7 0 1 2 3 4 5 6 8 9 10 11 12 13 14
  let upper = $from + 1
  set to = $&upper

  foreach direction 1 0
    if $direction eq 1
      alterparam rfrom = $from
      alterparam rto = $to
    else
      alterparam rfrom = $to
      alterparam rto = $from
    end
    reset
    tran 2p 6n 1.9n

    let half = vecmax(v(vcc))/2
    let switched = 0
    let other_t = 0
    let other_g = 0
    let other_pg = 0
    set k = 1
    while $k < 16
      let swing_t = vecmax(v(xterm.t$k)) - vecmin(v(xterm.t$k))
      let swing_g = vecmax(v(xterm.g$k)) - vecmin(v(xterm.g$k))
      let swing_pg = vecmax(v(xterm.pg$k)) - vecmin(v(xterm.pg$k))
      if swing_g > half
        let switched = switched + 1
      end
      if $k ne $to
        if swing_t > other_t
          let other_t = swing_t
        end
        if swing_g > other_g
          let other_g = swing_g
        end
        if swing_pg > other_pg
          let other_pg = swing_pg
        end
      end
      let next = $k + 1
      set k = $&next
    end

    let rdiff = (v(padp) - v(padn))/((v(srcp) - v(padp))/50)
    let last = length(rdiff) - 1
    let before = rdiff[0]
    let after = rdiff[last]
    let low = vecmin(rdiff)
    let high = vecmax(rdiff)
    let other_t_mv = 1000*other_t
    let other_g_mv = 1000*other_g
    let other_pg_mv = 1000*other_pg
    echo step $from $to rising $direction segments_switched $&switched rdiff_before $&before rdiff_after $&after rdiff_min $&low rdiff_max $&high glitch_t_mv $&other_t_mv glitch_g_mv $&other_g_mv glitch_pg_mv $&other_pg_mv

    if switched ne 1
      set worst_count_ok = 0
    end
    if other_t_mv > $worst_t_mv
      set worst_t_mv = $&other_t_mv
    end
    if other_g_mv > $worst_g_mv
      set worst_g_mv = $&other_g_mv
    end
    if other_pg_mv > $worst_pg_mv
      set worst_pg_mv = $&other_pg_mv
    end
    destroy all
  end
end

echo one_segment_per_step = $worst_count_ok
echo worst_glitch_t_mv = $worst_t_mv
echo worst_glitch_g_mv = $worst_g_mv
echo worst_glitch_pg_mv = $worst_pg_mv
.endc

.end

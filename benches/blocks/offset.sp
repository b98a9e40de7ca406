slicer offset, trim search and residual
* ============================================================================
* offset.sp   slicer offset, trim search and residual
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* Some mismatch samples find no operating point without a 10 Gohm shunt on
* every node, with or without the latch keep-alive bleeds.
.option rshunt=1e10

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
.include ../../circuits/slicer/th_dac.sp
.include ../../circuits/slicer/slicer.sp

.param incm = {vcc - 0.45}

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vslicer vcc     vccs    0
Vvdd    vdd     0       {vdd}
Iref    vdd     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* Code lines come through 1 kohm, the output resistance of a CMOS
* driver. An ideal step on d8 kicks the DAC output emitters off for 100 ps.
Vd0     code0   0       0
Rd0     code0   d0      1k
Vd1     code1   0       0
Rd1     code1   d1      1k
Vd2     code2   0       0
Rd2     code2   d2      1k
Vd3     code3   0       0
Rd3     code3   d3      1k
Vd4     code4   0       0
Rd4     code4   d4      1k
Vd5     code5   0       0
Rd5     code5   d5      1k
Vd6     code6   0       0
Rd6     code6   d6      1k
Vd7     code7   0       0
Rd7     code7   d7      1k
Vd8     code8   0       0
Rd8     code8   d8      1k

* ----------------------------------------------------------------------------
* 16 GHz clock at level L
* ----------------------------------------------------------------------------
* The clock buffer output is level H shifted down one Vbe, about vcc - 1.0 V
* with 0.34 V single-ended swing, and 15 ps edges come through 50 ohm per
* side. Rising crossings of ckp - ckn fall at 31.25 ps and every 62.5 ps
* after. Vclock holds the clock low for the DC sweep.
.param ckcm = {vcc - 1.0}
Vckp    ckhp    0       pulse({ckcm-0.17} {ckcm+0.17} 23.75p 15p 15p 16.25p 62.5p)
Vckn    ckhn    0       pulse({ckcm+0.17} {ckcm-0.17} 23.75p 15p 15p 16.25p 62.5p)
Vclock  ckhp    ckdp    0
Rckp    ckdp    ckp     50
Rckn    ckhn    ckn     50

* ----------------------------------------------------------------------------
* Input at the operating common mode, 50 ohm per side
* ----------------------------------------------------------------------------
Vinp    sinp    0       {incm}
Vinn    sinn    0       {incm}
Rinp    sinp    inp     50
Rinn    sinn    inn     50

* ----------------------------------------------------------------------------
* Slicer and its load
* ----------------------------------------------------------------------------
Xdut    inp inn ckp ckn outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 ibias vccs vdd 0  slicer

* three decoder input pairs per side and their wiring
XQl1p   loadn   outp    load1   0  npn13G2 Nx=1
XQl1n   loadp   outn    load1   0  npn13G2 Nx=1
XQl2p   loadn   outp    load2   0  npn13G2 Nx=1
XQl2n   loadp   outn    load2   0  npn13G2 Nx=1
XQl3p   loadn   outp    load3   0  npn13G2 Nx=1
XQl3n   loadp   outn    load3   0  npn13G2 Nx=1
Rl1     load1   0       3k
Rl2     load2   0       3k
Rl3     load3   0       3k
XRlp    vcc     loadp   0  rppd w=2u l=1.1u
XRln    vcc     loadn   0  rppd w=2u l=1.1u
Cwp     outp    0       10f
Cwn     outn    0       10f

* The slave holds while the clock rests low, and with both outputs equal
* the operating point sits on its metastable state and often fails to
* converge. A 50 uA pull on outn until 20 ps sets a state instead, and the
* first decision overwrites it at 31 ps.
Ipreset outn    0       pwl(0 50u 10p 50u 20p 0)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Start by a temperature sweep
* ----------------------------------------------------------------------------
* ngspice starts every npn13G2 junction from the card's nominal saturation
* current, so no operating point is found above about 65 C, and a direct
* start fails in some mismatch samples at any temperature. The circuit is
* therefore swept from -50 C, where the junction start is low, to the run's
* temperature in steps of at most 8 C, each point starting from the one
* before. The first two points are solved afresh, and a 1 Mohm shunt on
* every node and a larger gmin during the sweep get more samples through
* them. The deck's own values are set back before the transient. The last
* point is written as .ic lines, and the circuit is loaded again from its
* own expanded listing, which keeps every mismatch draw, with those lines
* and the run's .temp. The files are written afresh in every run.
set runtemp = $temp
let sweeppoints = ceil(abs($runtemp + 50)/8)
let sweepstep   = ($runtemp + 50)/sweeppoints
option rshunt=1e6 gmin=1e-10
dc temp -50 $runtemp $&sweepstep
let startpoints = length(v(vcc))
if startpoints < sweeppoints + 1
  echo "offset: temperature sweep stopped short, no figures"
  quit 1
end
option rshunt=1e10 gmin=1e-12
wrnodev offset_start.ic
listing runnable > offset_expanded.sp
echo "* offset pass 2 at $runtemp C" > offset_pass2.sp
echo ".temp $runtemp" >> offset_pass2.sp
echo ".include offset_start.ic" >> offset_pass2.sp
echo ".include offset_expanded.sp" >> offset_pass2.sp
source offset_pass2.sp

* ----------------------------------------------------------------------------
* Levels
* ----------------------------------------------------------------------------
* Every analysis opens a new plot, so the search variables live in the const
* plot.
setplot const
let vddlevel   = @Vvdd[dc]
let commonmode = @Vinn[dc]
let valid      = 1
let reached    = 0

* ----------------------------------------------------------------------------
* Trim search and residual in one transient
* ----------------------------------------------------------------------------
* A new operating point after a transient starts from the latch state that
* the transient left, and in some mismatch samples it does not converge. The
* search therefore runs in one transient and changes the sources at stops,
* each 3 ps before a falling clock edge. A run without an operating point,
* or one that stops short of its next stop, voids every figure.
*
* Code v runs from -256 to 255. d8 high selects the negative side, where the
* magnitude bits carry -(v + 1). Each trial code is held for five clock
* cycles and the fifth decision is read. At slow and cold three cycles were
* too few in some samples for the first, large code steps, and the search
* ended at code -129. A trim code at either end of the range voids the
* figures.
*
* The latch keeps a trace of its last decision, so each trial input follows
* one cycle at a preset input 10 mV below or above it, and its second
* decision is read. The trip point is searched once from below and once from
* above. They lie the hysteresis apart, and the residual is their midpoint.
* Each search steps out from zero by 0.8 mV, doubling, to the DAC's full
* scale of 409.6 mV, then bisects the bracket to 0.2 mV. A trip point beyond
* or within 0.2 mV of either end voids the figures.
let accepted   = 0
let weight     = 256
let code       = 0
let fullscale  = 0.4096
let resolution = 0.0002
let presetstep = 0.010
let side       = -1
let trial      = 0
let stride     = 0.0008
let lowside    = 0
let highside   = 0
let lowknown   = 0
let highknown  = 0
let reading    = 0
let trip_low   = 0
let trip_high  = 0
let finished   = 0
let event      = 0
let target     = 184.5e-12

stop when time > 184.5e-12
tran 2p 20000p
set tranplot = $curplot
while event < 120
  setplot $tranplot
  set nowvalue  = 0
  set diffvalue = 0
  if length(time) gt 1
    let last = length(time) - 1
    let now  = time[last]
    let diff = v(outp)[last] - v(outn)[last]
    set nowvalue  = $&now
    set diffvalue = $&diff
  end
  setplot const
  let reached  = $nowvalue
  let decision = $diffvalue
  if reached < target - 1e-12
    echo "offset: transient stopped at $&reached s"
    let valid = 0
    break
  end

* trim decisions at events 0 to 8
  if event < 9
    if decision > 0
      let accepted = accepted + weight
    end
    let weight = weight/2
    let code   = accepted + weight - 256
    let step   = 312.5e-12
    if event eq 8
      let trim_code = accepted - 256
      let code      = trim_code
      if abs(trim_code + 0.5) gt 255
        echo "offset: trim code at the end of its range"
        let valid = 0
        break
      end
    end
    foreach k 0 1 2 3 4 5 6 7
      let magnitude = code
      if code < 0
        let magnitude = -1 - code
      end
      let level = vddlevel*(floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1)))
      alter Vd$k dc = $&level
    end
    let level = 0
    if code < 0
      let level = vddlevel
    end
    alter Vd8 dc = $&level
    let level = 0
    if event eq 8
      let level = trial + side*presetstep
    end
  else

* residual, trial inputs alternate with reading their decisions
    if reading eq 0
      let level   = trial
      let step    = 125e-12
      let reading = 1
    else
      if decision > 0
        let highside  = trial
        let highknown = 1
      else
        let lowside  = trial
        let lowknown = 1
      end
      if lowknown*highknown eq 1
        if highside - lowside gt resolution*1.001
          let trial = (lowside + highside)/2
        else
          let trip = (lowside + highside)/2
          if abs(trip) gt fullscale - resolution
            echo "offset: trip point at the end of the range"
            let valid = 0
            break
          end
          if side lt 0
            let trip_low  = trip
            let side      = 1
            let trial     = 0
            let stride    = 0.0008
            let lowknown  = 0
            let highknown = 0
          else
            let trip_high = trip
            let finished  = 1
            break
          end
        end
      else
        if abs(trial) gt fullscale*0.999
          echo "offset: trip point beyond the range"
          let valid = 0
          break
        end
        if decision > 0
          let trial = -stride
        else
          let trial = stride
        end
        let stride = 2*stride
      end
      let level   = trial + side*presetstep
      let step    = 62.5e-12
      let reading = 0
    end
  end
  let positive = commonmode + level/2
  let negative = commonmode - level/2
  alter Vinp dc = $&positive
  alter Vinn dc = $&negative

  let event  = event + 1
  let target = target + step
  setplot $tranplot
  delete all
  stop when time > $&target
  resume
end
setplot const
if finished eq 0
  let valid = 0
end
let residual_mv   = 1000*abs((trip_low + trip_high)/2)
let hysteresis_mv = 1000*(trip_low - trip_high)

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The trim code gives the untrimmed offset in DAC steps. A DC sweep of it
* would need an operating point of its own, which some samples do not find.
if valid eq 0
  echo "offset: no figures"
  quit 1
end
echo "trim_code = $&const.trim_code"
echo "residual_mv = $&const.residual_mv"
echo "hysteresis_mv = $&const.hysteresis_mv"
.endc

.end

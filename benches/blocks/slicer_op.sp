slicer operating point limits
* ============================================================================
* slicer_op.sp   slicer junction limits and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
.include ../../circuits/slicer/th_dac.sp
.include ../../circuits/slicer/slicer.sp

* ----------------------------------------------------------------------------
* Supplies, bias and static inputs
* ----------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vslicer vcc     vccs    0
Vvdd    vdd     0       {vdd}
Iref    vdd     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

Vd0     d0      0       0
Vd1     d1      0       0
Vd2     d2      0       0
Vd3     d3      0       0
Vd4     d4      0       0
Vd5     d5      0       0
Vd6     d6      0       0
Vd7     d7      0       0
Vd8     d8      0       0

* Clock at level L, held at either phase, and input at either end of its
* common-mode range, each through 50 ohm. An ideal source straight on an
* HBT base sends the self-heating model to NaN in the operating point.
Vckp    sckp    0       {vcc - 1.17}
Vckn    sckn    0       {vcc - 0.83}
Rckp    sckp    ckp     50
Rckn    sckn    ckn     50
Vinp    sinp    0       {vcc - 0.65}
Vinn    sinn    0       {vcc - 0.65}
Rinp    sinp    inp     50
Rinn    sinn    inn     50

Xdut    inp inn ckp ckn outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 ibias vccs vdd 0  slicer

* A held latch with equal outputs sits on its metastable state, where the
* operating point often fails to converge. Small pulls set both states.
Islave  outn    0       20u
Imaster xdut.mn 0       5u

* three decoder input pairs per side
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

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Four operating points
* ----------------------------------------------------------------------------
* Input common mode vcc - 0.65 V and vcc - 0.30 V, each with the clock held
* low and high, at zero input and code zero. Vce low counts only devices
* with Vbe above 0.7 V, because an off device has no Vce limit. Every
* analysis opens a new plot, so the running limits live in the const plot.
*
* ngspice starts every npn13G2 junction from the card's nominal saturation
* current, so a direct operating point fails above about 65 C. Each
* condition therefore sweeps the temperature from 26 C, where the start
* works, to the run's own, each point starting from the one before, and its
* figures are read at the sweep's last point. The step is a sixteenth of
* the span, which binary arithmetic holds exactly, so the sweep cannot end
* one point short of the run's temperature. The held latches keep the state
* that the pulls set at 26 C. A sweep that stops short can leave the ones
* after it in a false state, so any failure ends the run without figures.
set failed = 0
set runtemp = $temp
setplot const
let sweepstep   = ($runtemp - 26)/16
let sweeppoints = 17
let top = @Vvcc[dc]
set topvalue = $&top
let vbemax = 0
let vcemax = 0
let vcemin = 9
let currentmax = 0
let condition = 0
while condition < 4
  setplot const
  let cm       = 0.65 - 0.35*floor(condition/2)
  let high     = condition - 2*floor(condition/2)
  let inlevel  = $topvalue - cm
  let ckplevel = $topvalue - 1.17 + 0.34*high
  let cknlevel = $topvalue - 0.83 - 0.34*high
  alter Vinp dc = $&inlevel
  alter Vinn dc = $&inlevel
  alter Vckp dc = $&ckplevel
  alter Vckn dc = $&cknlevel
  let opdone = 0
  dc temp 26 $runtemp $&sweepstep
  let opdone = length(v(vcc))
  if opdone < sweeppoints
    setplot const
    echo "slicer_op: temperature sweep stopped short in condition $&condition"
    set failed = 1
    break
  end
  let last = opdone - 1
  let vbehigh = 0
  let vcehigh = 0
  let vcelow  = 9
  let x = v(inp)[last] - v(xdut.pep)[last]
  let y = v(xdut.prn)[last] - v(xdut.pep)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(inn)[last] - v(xdut.pen)[last]
  let y = v(xdut.prp)[last] - v(xdut.pen)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.prp)[last] - v(xdut.ge)[last]
  let y = v(xdut.gn)[last] - v(xdut.ge)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.prn)[last] - v(xdut.ge)[last]
  let y = v(xdut.gp)[last] - v(xdut.ge)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.gp)[last] - v(xdut.mtr)[last]
  let y = v(xdut.mn)[last] - v(xdut.mtr)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.gn)[last] - v(xdut.mtr)[last]
  let y = v(xdut.mp)[last] - v(xdut.mtr)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.mp)[last] - v(xdut.mhd)[last]
  let y = v(xdut.mn)[last] - v(xdut.mhd)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.mn)[last] - v(xdut.mhd)[last]
  let y = v(xdut.mp)[last] - v(xdut.mhd)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(ckn)[last] - v(xdut.mtl)[last]
  let y = v(xdut.mtr)[last] - v(xdut.mtl)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(ckp)[last] - v(xdut.mtl)[last]
  let y = v(xdut.mhd)[last] - v(xdut.mtl)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.mp)[last] - v(xdut.str)[last]
  let y = v(outn)[last] - v(xdut.str)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.mn)[last] - v(xdut.str)[last]
  let y = v(outp)[last] - v(xdut.str)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(outp)[last] - v(xdut.shd)[last]
  let y = v(outn)[last] - v(xdut.shd)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(outn)[last] - v(xdut.shd)[last]
  let y = v(outp)[last] - v(xdut.shd)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(ckp)[last] - v(xdut.stl)[last]
  let y = v(xdut.str)[last] - v(xdut.stl)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(ckn)[last] - v(xdut.stl)[last]
  let y = v(xdut.shd)[last] - v(xdut.stl)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.xdac.base)[last] - v(xdut.xdac.sump)[last]
  let y = v(xdut.prp)[last] - v(xdut.xdac.sump)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let x = v(xdut.xdac.base)[last] - v(xdut.xdac.sumn)[last]
  let y = v(xdut.prn)[last] - v(xdut.xdac.sumn)[last]
  let vbehigh = vbehigh + (x gt vbehigh)*(x - vbehigh)
  let vcehigh = vcehigh + (y gt vcehigh)*(y - vcehigh)
  let vcelow  = vcelow + (x gt 0.7)*(y lt vcelow)*(y - vcelow)
  let supply = 1000*i(Vslicer)[last]
  set vbetext = $&vbehigh
  set vcehightext = $&vcehigh
  set vcelowtext = $&vcelow
  set supplytext = $&supply
  setplot const
  let vbemax = vbemax + ($vbetext gt vbemax)*($vbetext - vbemax)
  let vcemax = vcemax + ($vcehightext gt vcemax)*($vcehightext - vcemax)
  let vcemin = vcemin + ($vcelowtext lt vcemin)*($vcelowtext - vcemin)
  let currentmax = currentmax + ($supplytext gt currentmax)*($supplytext - currentmax)
  let condition = condition + 1
end

if $failed = 1
  echo "slicer_op: no figures"
  quit 1
end
echo "vbe_max_v = $&vbemax"
echo "vce_max_v = $&vcemax"
echo "vce_min_on_v = $&vcemin"
echo "ivcc_ma = $&currentmax"
.endc

.end

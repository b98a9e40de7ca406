slicer timing, sensitivity and regeneration
* ============================================================================
* slicer_tran.sp   slicer clock-to-q, sensitivity and regeneration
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

.param incm = {vcc - 0.45}
.param amp  = 0.4
.param ckcm = {vcc - 1.0}

* ----------------------------------------------------------------------------
* Supplies, bias and code zero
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

* ----------------------------------------------------------------------------
* 16 GHz clock at level L, 15 ps edges, 50 ohm per side
* ----------------------------------------------------------------------------
* Rising crossings of ckp - ckn fall at 31.25 ps and every 62.5 ps after.
Vckp    sckp    0       pulse({ckcm-0.17} {ckcm+0.17} 23.75p 15p 15p 16.25p 62.5p)
Vckn    sckn    0       pulse({ckcm+0.17} {ckcm-0.17} 23.75p 15p 15p 16.25p 62.5p)
Rckp    sckp    ckp     50
Rckn    sckn    ckn     50

* ----------------------------------------------------------------------------
* PRBS7 data at 16 GBd, 15 ps edges, 50 ohm per side
* ----------------------------------------------------------------------------
* amp is the differential amplitude, so the input swings +-amp/2 per side.
* Bit k crosses in at 62.5k - 15 ps, so the clock samples 15 ps after the
* middle of the bit, which covers the delay from the input to the master.
* Bit 0 is held at zero difference, so the start does not depend on amp.
Vinp    sinp    0       pwl(0 {incm} 40.00p {incm} 55.00p {incm+amp/2} 
+ 102.50p {incm+amp/2} 117.50p {incm-amp/2} 227.50p {incm-amp/2} 242.50p {incm+amp/2} 
+ 290.00p {incm+amp/2} 305.00p {incm-amp/2} 415.00p {incm-amp/2} 430.00p {incm+amp/2} 
+ 540.00p {incm+amp/2} 555.00p {incm-amp/2} 602.50p {incm-amp/2} 617.50p {incm+amp/2} 
+ 727.50p {incm+amp/2} 742.50p {incm-amp/2} 790.00p {incm-amp/2} 805.00p {incm+amp/2} 
+ 852.50p {incm+amp/2} 867.50p {incm-amp/2} 915.00p {incm-amp/2} 930.00p {incm+amp/2} 
+ 1040.00p {incm+amp/2} 1055.00p {incm-amp/2} 1102.50p {incm-amp/2} 1117.50p {incm+amp/2} 
+ 1352.50p {incm+amp/2} 1367.50p {incm-amp/2} 1415.00p {incm-amp/2} 1430.00p {incm+amp/2})
Vinn    sinn    0       pwl(0 {incm} 40.00p {incm} 55.00p {incm-amp/2} 
+ 102.50p {incm-amp/2} 117.50p {incm+amp/2} 227.50p {incm+amp/2} 242.50p {incm-amp/2} 
+ 290.00p {incm-amp/2} 305.00p {incm+amp/2} 415.00p {incm+amp/2} 430.00p {incm-amp/2} 
+ 540.00p {incm-amp/2} 555.00p {incm+amp/2} 602.50p {incm+amp/2} 617.50p {incm-amp/2} 
+ 727.50p {incm-amp/2} 742.50p {incm+amp/2} 790.00p {incm+amp/2} 805.00p {incm-amp/2} 
+ 852.50p {incm-amp/2} 867.50p {incm+amp/2} 915.00p {incm+amp/2} 930.00p {incm-amp/2} 
+ 1040.00p {incm-amp/2} 1055.00p {incm+amp/2} 1102.50p {incm+amp/2} 1117.50p {incm-amp/2} 
+ 1352.50p {incm-amp/2} 1367.50p {incm+amp/2} 1415.00p {incm+amp/2} 1430.00p {incm-amp/2})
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
* the operating point sits on its metastable state. A 50 uA pull on outn
* until 20 ps sets a state, which the first decision overwrites.
Ipreset outn    0       pwl(0 50u 10p 50u 20p 0)

.control
set num_threads=1
set failed = 0
set sensfailed = 0

* ----------------------------------------------------------------------------
* Start files
* ----------------------------------------------------------------------------
* ngspice starts every npn13G2 junction from the card's nominal saturation
* current, so a direct operating point fails above about 65 C. The circuit
* is therefore swept in temperature from 26 C, where the start works, to
* the run's own, each point starting from the one before, and the last
* point is written as .ic lines. The step is a sixteenth of the span,
* which binary arithmetic holds exactly, so the sweep cannot end one point
* short of the run's temperature. For each amplitude the circuit's expanded
* listing goes into a deck of its own, which the transient loads with those
* lines and the run's .temp. All decks are written before the first is
* loaded, because a reset reloads the last deck read. The latches start in
* whatever state the sweep found, and the pull on outn in the first 20 ps
* sets the slave.
set runtemp = $temp
setplot const
let sweepstep   = ($runtemp - 26)/16
let sweeppoints = 17
dc temp 26 $runtemp $&sweepstep
let startpoints = length(v(vcc))
if startpoints < sweeppoints
  echo "slicer_tran: temperature sweep stopped short, no figures"
  quit 1
end
wrnodev slicer_tran_start
foreach level 0.4 0.04 0.02 0.01 0.006 0.004 0.002
  alterparam amp = $level
  reset
  listing runnable > slicer_tran_expanded_$level
  echo "* slicer_tran at $level V, $runtemp C" > slicer_tran_deck_$level
  echo ".temp $runtemp" >> slicer_tran_deck_$level
  echo ".include slicer_tran_start" >> slicer_tran_deck_$level
  echo ".include slicer_tran_expanded_$level" >> slicer_tran_deck_$level
end

* ----------------------------------------------------------------------------
* Clock to output and output level
* ----------------------------------------------------------------------------
* 400 mV input. The delay runs from the rising clock crossing to the output
* crossing that follows it, averaged over three output transitions.
* A failed transient leaves an empty or short plot, and a failed measure
* keeps its old value, so both are checked and print no figure.
source slicer_tran_deck_0.4
setplot const
let tranend = 0
tran 1p 1500.0p
let tranend = time[length(time)-1]
let missed = 1
if tranend > 1.4999e-9
  let clock   = v(ckp) - v(ckn)
  let outdiff = v(outp) - v(outn)
  let outcm   = (v(outp) + v(outn))/2
  let clockedge = -1
  let outa = -1
  let outb = -1
  let outc = -1
  meas tran clockedge when clock=0 rise=3
  meas tran outa when outdiff=0 cross=3
  meas tran outb when outdiff=0 cross=4
  meas tran outc when outdiff=0 cross=5
  let missed = (clockedge lt 0) + (outa lt 0) + (outb lt 0) + (outc lt 0)
end
if missed = 0
  let shift = clockedge - 156.25e-12
  let tcqa  = outa - 31.25e-12 - 62.5e-12*floor((outa - 31.25e-12 - shift)/62.5e-12) - shift
  let tcqb  = outb - 31.25e-12 - 62.5e-12*floor((outb - 31.25e-12 - shift)/62.5e-12) - shift
  let tcqc  = outc - 31.25e-12 - 62.5e-12*floor((outc - 31.25e-12 - shift)/62.5e-12) - shift
  let tcq_ps = 1e12*(tcqa + tcqb + tcqc)/3
  meas tran swing pp outdiff from=300p to=1500.0p
  meas tran common avg outcm from=300p to=1500.0p
  let swing_mv = 1000*swing/4
  let vccvalue = v(vcc)[0]
  let cm_below_vcc_mv = 1000*(vccvalue - common)
  echo "tcq_ps = $&tcq_ps"
  echo "out_swing_se_mv = $&swing_mv"
  echo "out_cm_below_vcc_mv = $&cm_below_vcc_mv"
else
  echo "slicer_tran: transient or clock-to-output measure failed at 400 mV"
  echo "tcq_ps = failed"
  echo "out_swing_se_mv = failed"
  echo "out_cm_below_vcc_mv = failed"
  set failed = 1
end

* ----------------------------------------------------------------------------
* Sensitivity
* ----------------------------------------------------------------------------
* The smallest differential amplitude of the list at which all decisions
* from bit 3 on match the PRBS7 pattern. Each output is read 45 ps after
* its clock edge.
setplot const
let sensitivity_mv = 1000
foreach level 0.04 0.02 0.01 0.006 0.004 0.002
  source slicer_tran_deck_$level
  setplot const
  let tranend = 0
  tran 1p 1523.7p
  let tranend = time[length(time)-1]
  if tranend < 1.5236e-9
    setplot const
    echo "slicer_tran: transient failed at $level"
    echo "errors_at_$level = failed"
    set sensfailed = 1
    continue
  end
  let outdiff = v(outp) - v(outn)
  let errors = 0
  meas tran out3 find outdiff at=263.75p
  let errors = errors + (out3*(-1) lt 0)
  meas tran out4 find outdiff at=326.25p
  let errors = errors + (out4*(1) lt 0)
  meas tran out5 find outdiff at=388.75p
  let errors = errors + (out5*(-1) lt 0)
  meas tran out6 find outdiff at=451.25p
  let errors = errors + (out6*(-1) lt 0)
  meas tran out7 find outdiff at=513.75p
  let errors = errors + (out7*(1) lt 0)
  meas tran out8 find outdiff at=576.25p
  let errors = errors + (out8*(1) lt 0)
  meas tran out9 find outdiff at=638.75p
  let errors = errors + (out9*(-1) lt 0)
  meas tran out10 find outdiff at=701.25p
  let errors = errors + (out10*(1) lt 0)
  meas tran out11 find outdiff at=763.75p
  let errors = errors + (out11*(1) lt 0)
  meas tran out12 find outdiff at=826.25p
  let errors = errors + (out12*(-1) lt 0)
  meas tran out13 find outdiff at=888.75p
  let errors = errors + (out13*(1) lt 0)
  meas tran out14 find outdiff at=951.25p
  let errors = errors + (out14*(-1) lt 0)
  meas tran out15 find outdiff at=1013.75p
  let errors = errors + (out15*(1) lt 0)
  meas tran out16 find outdiff at=1076.25p
  let errors = errors + (out16*(1) lt 0)
  meas tran out17 find outdiff at=1138.75p
  let errors = errors + (out17*(-1) lt 0)
  meas tran out18 find outdiff at=1201.25p
  let errors = errors + (out18*(1) lt 0)
  meas tran out19 find outdiff at=1263.75p
  let errors = errors + (out19*(1) lt 0)
  meas tran out20 find outdiff at=1326.25p
  let errors = errors + (out20*(1) lt 0)
  meas tran out21 find outdiff at=1388.75p
  let errors = errors + (out21*(1) lt 0)
  meas tran out22 find outdiff at=1451.25p
  let errors = errors + (out22*(-1) lt 0)
  meas tran out23 find outdiff at=1513.75p
  let errors = errors + (out23*(1) lt 0)
  set errortext = $&errors
  setplot const
  if $errortext = 0
    let sensitivity_mv = 1000*$level
  end
  echo "errors_at_$level = $errortext"
end
if $sensfailed = 1
  echo "sensitivity_mv = failed"
  quit 1
end
echo "sensitivity_mv = $&sensitivity_mv"
if $failed = 1
  quit 1
end

.endc

.end

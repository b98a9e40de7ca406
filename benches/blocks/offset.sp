slicer offset, trim search and residual
* ============================================================================
* offset.sp   slicer offset, trim search and residual
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* Emitter nodes above switched-off pairs float at the operating point, and
* some mismatch samples then fail it. A 10 Gohm shunt on every node holds them.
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
* Trim search
* ----------------------------------------------------------------------------
* Code v runs from -256 to 255. d8 high selects the negative side, where
* the magnitude bits carry -(v + 1). Each trial code gets its own operating
* point and transient, so the DAC has settled, and the decision is read
* from the slave output just before the falling edge after the second
* rising edge, so the slicer has already made one decision on the same
* input. Every analysis opens a new plot, so the search variables live in
* the const plot.
op
let supply  = v(vdd)
let inputcm = v(sinn)
set supplyvalue  = $&supply
set inputcmvalue = $&inputcm
setplot const
let vddlevel   = $supplyvalue
let commonmode = $inputcmvalue

let accepted = 0
let weight   = 256
repeat 9
  setplot const
  let trial     = accepted + weight
  let code      = trial - 256
  let magnitude = code
  let negative  = 0
  if code < 0
    let magnitude = -1 - code
    let negative  = 1
  end
  foreach k 0 1 2 3 4 5 6 7
    let level = vddlevel*(floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1)))
    alter Vd$k dc = $&level
  end
  let level = vddlevel*negative
  alter Vd8 dc = $&level

  tran 2p 122p
  let decision = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  if decision > 0
    setplot const
    let accepted = trial
  end
  setplot const
  let weight = weight/2
end
let trim_code = accepted - 256

* ----------------------------------------------------------------------------
* Residual
* ----------------------------------------------------------------------------
* With the trimmed code the input is bisected over +-8 mV in one transient.
* Each window is 125 ps, two clock cycles. The input changes just before a
* falling edge and the second decision after it is read 122 ps later. A
* trip point outside the range reports 8 mV. The latch keeps about 2 mV of
* hysteresis, so the trip found depends on the decisions before it, as it
* does for the trim search on the chip.
let code      = trim_code
let magnitude = code
let negative  = 0
if code < 0
  let magnitude = -1 - code
  let negative  = 1
end
foreach k 0 1 2 3 4 5 6 7
  let level = vddlevel*(floor(magnitude/2^$k) - 2*floor(magnitude/2^($k + 1)))
  alter Vd$k dc = $&level
end
let level = vddlevel*negative
alter Vd8 dc = $&level
alter Vinp dc = $&commonmode
alter Vinn dc = $&commonmode

let lowside  = -0.008
let highside = 0.008
let middle   = 0
let window   = 0
stop when time > 122e-12
tran 2p 750p
set tranplot = $curplot
while window < 6
  setplot $tranplot
  let decision = v(outp)[length(time) - 1] - v(outn)[length(time) - 1]
  if decision > 0
    setplot const
    let highside = middle
  else
    setplot const
    let lowside = middle
  end
  let window   = window + 1
  let middle   = (lowside + highside)/2
  let positive = commonmode + middle/2
  let negative = commonmode - middle/2
  alter Vinp dc = $&positive
  alter Vinn dc = $&negative
  delete all
  if window < 6
    let nextread = 125e-12*window + 122e-12
    stop when time > $&nextread
  end
  resume
end
let residual_mv = 1000*abs((lowside + highside)/2)

* ----------------------------------------------------------------------------
* Untrimmed offset
* ----------------------------------------------------------------------------
* The reset restores code zero and the input sources. Vclock holds the
* clock low in a DC sweep, so the master latch is transparent and its
* outputs cross where the preamp, gain stage and master track pair balance.
reset
alter Vclock dc = 0.4
let sweepstart = commonmode - 0.05
let sweepstop  = commonmode + 0.05
dc Vinp $&sweepstart $&sweepstop 0.5m
let indiff     = v(sinp) - v(sinn)
let masterdiff = v(xdut.mp) - v(xdut.mn)
meas dc offset_v find indiff when masterdiff = 0
let offset_mv = 1000*offset_v

echo "trim_code = $&trim_code"
echo "residual_mv = $&residual_mv"
echo "offset_mv = $&offset_mv"
.endc

.end

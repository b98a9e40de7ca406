threshold DAC output currents against code
* ============================================================================
* th_dac_dc.sp   threshold DAC currents, step and supply
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs
* ----------------------------------------------------------------------------
.include ../corners/tt.spice

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
.include ../../circuits/slicer/th_dac.sp

* ----------------------------------------------------------------------------
* Supplies, bias and code
* ----------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vdac    vcc     vccd    0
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

* outputs held at the preamp load common mode
Voutp   vcc     ioutp   0.3
Voutn   vcc     ioutn   0.3

Xdac    d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp ioutn ibias vccd vdd 0  th_dac

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Half difference of the output currents at each code
* ----------------------------------------------------------------------------
* Code v runs from -256 to 255. d8 high selects the negative side, where the
* magnitude bits carry -(v + 1). The half difference moves by one step
* current per code. Every analysis opens a new plot, so the results live in
* the const plot.
op
let supply = v(vdd)
set supplyvalue = $&supply
setplot const
let vddlevel = $supplyvalue
compose codes values (-256) (-129) (-128) (-1) 0 127 128 255
let halves      = codes*0
let supplies    = codes*0
let emitterhigh = 0
let index       = 0
while index < length(codes)
  setplot const
  let code      = codes[index]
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
  op
  let half    = 1e6*(i(Voutp) - i(Voutn))/2
  let total   = 1000*(i(Vdac) + i(Voutp) + i(Voutn))
  let emitter = v(xdac.sump) + (v(xdac.sumn) gt v(xdac.sump))*(v(xdac.sumn) - v(xdac.sump))
  set halftext    = $&half
  set totaltext   = $&total
  set emittertext = $&emitter
  setplot const
  let halves[index]   = $halftext
  let supplies[index] = $totaltext
  let emitterhigh = emitterhigh + ($emittertext gt emitterhigh)*($emittertext - emitterhigh)
  echo "half_difference_ua_code_$&code = $halftext"
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Step and the widest steps
* ----------------------------------------------------------------------------
let step_ua      = (halves[7] - halves[0])/511
let zero_lsb     = (halves[4] - halves[3])/step_ua
let carry_lsb    = (halves[6] - halves[5])/step_ua
let carryneg_lsb = (halves[2] - halves[1])/step_ua
let supply_ma    = supplies[4]
echo "step_ua = $&step_ua"
echo "step_at_zero_lsb = $&zero_lsb"
echo "step_at_127_lsb = $&carry_lsb"
echo "step_at_minus_128_lsb = $&carryneg_lsb"
echo "supply_ma = $&supply_ma"
echo "emitter_max_v = $&emitterhigh"
.endc

.end

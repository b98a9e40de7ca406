four threshold DACs on one reference, step current and degeneration resistor
* ============================================================================
* th_dac_mismatch.sp   DAC step of four slicers on mismatch models
* ============================================================================

* ----------------------------------------------------------------------------
* Models for hand runs (corner tt_mismatch: make dac-gain-sigma)
* ----------------------------------------------------------------------------
.include ../corners/tt.spice
.option seed=1

* ----------------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------------
.include ../../circuits/slicer/th_dac.sp

* ----------------------------------------------------------------------------
* Supplies, reference and code
* ----------------------------------------------------------------------------
Vvcc    vcc     0       {vcc}
Vvdd    vdd     0       {vdd}
Iref    vdd     ibias   100u
* sized as rx_bias XMdac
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
Voutp0  vcc     ioutp0 0.3
Voutn0  vcc     ioutn0 0.3
Xdac0   d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp0 ioutn0 ibias vcc vdd 0  th_dac
Ire0    0       re0    100u
XRe0    re0    0       0  rppd w=2u l=7.66u   ; the slicer preamp XRe
Voutp1  vcc     ioutp1 0.3
Voutn1  vcc     ioutn1 0.3
Xdac1   d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp1 ioutn1 ibias vcc vdd 0  th_dac
Ire1    0       re1    100u
XRe1    re1    0       0  rppd w=2u l=7.66u
Voutp2  vcc     ioutp2 0.3
Voutn2  vcc     ioutn2 0.3
Xdac2   d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp2 ioutn2 ibias vcc vdd 0  th_dac
Ire2    0       re2    100u
XRe2    re2    0       0  rppd w=2u l=7.66u
Voutp3  vcc     ioutp3 0.3
Voutn3  vcc     ioutn3 0.3
Xdac3   d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp3 ioutn3 ibias vcc vdd 0  th_dac
Ire3    0       re3    100u
XRe3    re3    0       0  rppd w=2u l=7.66u

.control
set num_threads=1
let vddlevel = 1.2
* code -128: d8 high, magnitude 127; code +128: d8 low, bit 7
foreach k 0 1 2 3 4 5 6
  alter Vd$k dc = 1.2
end
alter Vd7 dc = 0
alter Vd8 dc = 1.2
op
foreach s 0 1 2 3
  let low$s = (i(Voutp$s) - i(Voutn$s))/2
end
let r0 = v(re0)/100u
let r1 = v(re1)/100u
let r2 = v(re2)/100u
let r3 = v(re3)/100u
set l0 = $&low0
set l1 = $&low1
set l2 = $&low2
set l3 = $&low3
set q0 = $&r0
set q1 = $&r1
set q2 = $&r2
set q3 = $&r3
foreach k 0 1 2 3 4 5 6 8
  alter Vd$k dc = 0
end
alter Vd7 dc = 1.2
op
let step0 = 1e6*((i(Voutp0) - i(Voutn0))/2 - $l0)/256
let step1 = 1e6*((i(Voutp1) - i(Voutn1))/2 - $l1)/256
let step2 = 1e6*((i(Voutp2) - i(Voutn2))/2 - $l2)/256
let step3 = 1e6*((i(Voutp3) - i(Voutn3))/2 - $l3)/256
echo "step_ua_0 = $&step0"
echo "step_ua_1 = $&step1"
echo "step_ua_2 = $&step2"
echo "step_ua_3 = $&step3"
echo "re_ohm_0 = $q0"
echo "re_ohm_1 = $q1"
echo "re_ohm_2 = $q2"
echo "re_ohm_3 = $q3"
.endc
.end

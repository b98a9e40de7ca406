therm_dec testbench, Gray decoding and delay
* ============================================================================
* therm_dec_tb.sp   Gray decoder truth table and delay
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/deser/therm_dec.sp
.include ../../circuits/deser/cml_demux2.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vcc     vcc     0       {vcc}
Vdec    vcc     vccdec  0
Iref    vcc     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* slicer-like thermometer outputs, level H, 50 ohm, 15 ps edges
* ----------------------------------------------------------------------------
* symbols 0 1 0 2 0 3 1 2 1 3 2 3 0 from 262.5 ps, one per 62.5 ps
Vt1p  st1p  0  PWL(0.00p {vcc-0.3} 255.00p {vcc-0.3} 270.00p {vcc} 317.50p {vcc} 332.50p {vcc-0.3} 380.00p {vcc-0.3} 395.00p {vcc} 442.50p {vcc} 457.50p {vcc-0.3} 505.00p {vcc-0.3} 520.00p {vcc} 942.50p {vcc} 957.50p {vcc-0.3})
Vt1n  st1n  0  PWL(0.00p {vcc} 255.00p {vcc} 270.00p {vcc-0.3} 317.50p {vcc-0.3} 332.50p {vcc} 380.00p {vcc} 395.00p {vcc-0.3} 442.50p {vcc-0.3} 457.50p {vcc} 505.00p {vcc} 520.00p {vcc-0.3} 942.50p {vcc-0.3} 957.50p {vcc})
Vt2p  st2p  0  PWL(0.00p {vcc-0.3} 380.00p {vcc-0.3} 395.00p {vcc} 442.50p {vcc} 457.50p {vcc-0.3} 505.00p {vcc-0.3} 520.00p {vcc} 567.50p {vcc} 582.50p {vcc-0.3} 630.00p {vcc-0.3} 645.00p {vcc} 692.50p {vcc} 707.50p {vcc-0.3} 755.00p {vcc-0.3} 770.00p {vcc} 942.50p {vcc} 957.50p {vcc-0.3})
Vt2n  st2n  0  PWL(0.00p {vcc} 380.00p {vcc} 395.00p {vcc-0.3} 442.50p {vcc-0.3} 457.50p {vcc} 505.00p {vcc} 520.00p {vcc-0.3} 567.50p {vcc-0.3} 582.50p {vcc} 630.00p {vcc} 645.00p {vcc-0.3} 692.50p {vcc-0.3} 707.50p {vcc} 755.00p {vcc} 770.00p {vcc-0.3} 942.50p {vcc-0.3} 957.50p {vcc})
Vt3p  st3p  0  PWL(0.00p {vcc-0.3} 505.00p {vcc-0.3} 520.00p {vcc} 567.50p {vcc} 582.50p {vcc-0.3} 755.00p {vcc-0.3} 770.00p {vcc} 817.50p {vcc} 832.50p {vcc-0.3} 880.00p {vcc-0.3} 895.00p {vcc} 942.50p {vcc} 957.50p {vcc-0.3})
Vt3n  st3n  0  PWL(0.00p {vcc} 505.00p {vcc} 520.00p {vcc-0.3} 567.50p {vcc-0.3} 582.50p {vcc} 755.00p {vcc} 770.00p {vcc-0.3} 817.50p {vcc-0.3} 832.50p {vcc} 880.00p {vcc} 895.00p {vcc-0.3} 942.50p {vcc-0.3} 957.50p {vcc})
Rt1p    st1p    t1p     50
Rt1n    st1n    t1n     50
Rt2p    st2p    t2p     50
Rt2n    st2n    t2n     50
Rt3p    st3p    t3p     50
Rt3n    st3n    t3n     50

* ----------------------------------------------------------------------------
* decoder and its loads
* ----------------------------------------------------------------------------
Xdec    t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vccdec 0  therm_dec

* 8 GHz clock at level L from a follower, as from the clock buffer
Vck     sckp    0       PULSE({vcc-0.3} {vcc} 0 15p 15p 47.5p 125p)
Vckb    sckn    0       PULSE({vcc} {vcc-0.3} 0 15p 15p 47.5p 125p)
Rckp    sckp    ckbp    50
Rckn    sckn    ckbn    50
XQckp   vcc     ckbp    ckp   0  npn13G2 Nx=2
XQckn   vcc     ckbn    ckn   0  npn13G2 Nx=2
XMckp   ckp     ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMckn   ckn     ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xmsb    msbp msbn ckp ckn m0p m0n m1p m1n ibias vcc 0  cml_demux2 unit=12
Xlsb    lsbp lsbn ckp ckn l0p l0n l1p l1n ibias vcc 0  cml_demux2 unit=12

.control
set num_threads=1
setplot const
let tranend = 0
tran 0.5p 1100p 0 1p
let tranend = time[length(time)-1]
if tranend < 1.0999e-9
  echo "therm_dec_tb: transient failed, no figures"
  quit 1
end
let vmsb = v(msbp)-v(msbn)
let vlsb = v(lsbp)-v(lsbn)

* Gray truth table at the middle of each symbol
compose expmsb values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose explsb values 0 1 0 1 0 0 1 1 1 0 1 0 0
let errors = 0
let k = 0
while k < 13
  let tmid = 200p + k*62.5p + 50p
  meas tran mval find vmsb at=$&tmid
  meas tran lval find vlsb at=$&tmid
  if (mval > 0) ne expmsb[k]
    let errors = errors + 1
  end
  if (lval > 0) ne explsb[k]
    let errors = errors + 1
  end
  let k = k + 1
end
echo "table_errors = $&errors"

* delay from each input edge centre to the output zero crossing
compose msbedge values 387.5p 450.0p 512.5p 575.0p 637.5p 700.0p 762.5p 950.0p
compose lsbedge values 262.5p 325.0p 387.5p 450.0p 575.0p 762.5p 825.0p 887.5p
let worst = 0
let k = 0
while k < length(msbedge)
  let tfrom = msbedge[k]
  let tto = msbedge[k] + 62.5p
  meas tran tc when vmsb=0 cross=1 from=$&tfrom to=$&tto
  let d = tc - msbedge[k]
  if d > worst
    let worst = d
  end
  let k = k + 1
end
let worst_ps = worst*1e12
echo "msb_delay_max_ps = $&worst_ps"
let worstm = worst
let worst = 0
let k = 0
while k < length(lsbedge)
  let tfrom = lsbedge[k]
  let tto = lsbedge[k] + 62.5p
  meas tran tc when vlsb=0 cross=1 from=$&tfrom to=$&tto
  let d = tc - lsbedge[k]
  if d > worst
    let worst = d
  end
  let k = k + 1
end
let worst_ps = worst*1e12
echo "lsb_delay_max_ps = $&worst_ps"
let skew = abs(worst - worstm)*1e12
echo "msb_lsb_skew_ps = $&skew"

* Symbol 3 to 0 can glitch the LSB high, because NOT t3 switches before t1
meas tran glitch max vlsb from=950p to=1012.5p

* operating limits over the run, every HBT and lv MOS of the block
* Vce max is held at fast, Vce min and Vbe max at cold, MOS stress everywhere
let vcemax = 0
let vcemin = 10
let vbemax = 0
let mosmax = 0
let x = v(vccdec) - v(xdec.t1sp)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t1p) - v(xdec.t1sp)
let vbemax = max(vbemax, vecmax(x))
let x = v(vccdec) - v(xdec.t1sn)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t1n) - v(xdec.t1sn)
let vbemax = max(vbemax, vecmax(x))
let x = v(vccdec) - v(xdec.t2sp)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t2p) - v(xdec.t2sp)
let vbemax = max(vbemax, vecmax(x))
let x = v(vccdec) - v(xdec.t2sn)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t2n) - v(xdec.t2sn)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdec.nu) - v(xdec.el)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdec.t1sp) - v(xdec.el)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdec.nlc) - v(xdec.el)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdec.t1sn) - v(xdec.el)
let vbemax = max(vbemax, vecmax(x))
let x = v(lsbn) - v(xdec.nu)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t3n) - v(xdec.nu)
let vbemax = max(vbemax, vecmax(x))
let x = v(lsbp) - v(xdec.nu)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(t3p) - v(xdec.nu)
let vbemax = max(vbemax, vecmax(x))
let x = v(lsbp) - v(xdec.nlc)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(vccdec) - v(xdec.nlc)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdec.nm1) - v(xdec.em)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdec.t2sp) - v(xdec.em)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdec.nm2) - v(xdec.em)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdec.t2sn) - v(xdec.em)
let vbemax = max(vbemax, vecmax(x))
let x = v(msbn) - v(xdec.nm1)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(vccdec) - v(xdec.nm1)
let vbemax = max(vbemax, vecmax(x))
let x = v(vccdec) - v(xdec.nm1)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdec.nm1) - v(xdec.nm1)
let vbemax = max(vbemax, vecmax(x))
let x = v(msbp) - v(xdec.nm2)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(vccdec) - v(xdec.nm2)
let vbemax = max(vbemax, vecmax(x))
let x = abs(v(xdec.s1p) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.s1p))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s1p) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s1n) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.s1n))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s1n) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s2p) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.s2p))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s2p) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s2n) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.s2n))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.s2n) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.el) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.el))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.el) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.em) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdec.em))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdec.em) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let hbt_vce_max = vcemax
let hbt_vce_min = vcemin
let hbt_vbe_max = vbemax
let lv_mos_stress_max = mosmax
print hbt_vce_max hbt_vce_min hbt_vbe_max lv_mos_stress_max

* levels and supply current
meas tran msbhi max v(msbp) from=300p to=1000p
meas tran msblo min v(msbp) from=300p to=1000p
meas tran lsbcm avg v(lsbp) from=300p to=1000p
meas tran idec avg i(Vdec) from=300p to=1000p
.endc
.end

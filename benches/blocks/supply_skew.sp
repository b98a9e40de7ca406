supply_skew testbench, therm_dec and cml_demux2 with vcc and vccd apart
* ============================================================================
* supply_skew.sp   decoder and demultiplexer with skewed vcc and vccd
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/deser/therm_dec.sp
.include ../../circuits/deser/cml_demux2.sp

* vccfe feeds the drivers (slicers, clock followers, bias), vccde the blocks
.param vccfe = 2.625
.param vccde = 2.375

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
* Both start at the corner's vcc, where the temperature sweep finds the
* operating point, and move apart in the first 150 ps.
Vvcc    vcc     0       PWL(0 {vcc} 50p {vcc} 150p {vccfe})
Vvccd   vccd    0       PWL(0 {vcc} 50p {vcc} 150p {vccde})
Iref    vcc     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* decoder: slicer-like thermometer at level H of vcc, 50 ohm, 15 ps edges
* ----------------------------------------------------------------------------
* Every stimulus level is taken from the supply of its driver.
* symbols 0 1 0 2 0 3 1 2 1 3 2 3 0 from 262.5 ps, one per 62.5 ps
Vt1p  st1p  vcc     PWL(0.00p -0.3 255.00p -0.3 270.00p 0 317.50p 0 332.50p -0.3 380.00p -0.3 395.00p 0 442.50p 0 457.50p -0.3 505.00p -0.3 520.00p 0 942.50p 0 957.50p -0.3)
Vt1n  st1n  vcc     PWL(0.00p 0 255.00p 0 270.00p -0.3 317.50p -0.3 332.50p 0 380.00p 0 395.00p -0.3 442.50p -0.3 457.50p 0 505.00p 0 520.00p -0.3 942.50p -0.3 957.50p 0)
Vt2p  st2p  vcc     PWL(0.00p -0.3 380.00p -0.3 395.00p 0 442.50p 0 457.50p -0.3 505.00p -0.3 520.00p 0 567.50p 0 582.50p -0.3 630.00p -0.3 645.00p 0 692.50p 0 707.50p -0.3 755.00p -0.3 770.00p 0 942.50p 0 957.50p -0.3)
Vt2n  st2n  vcc     PWL(0.00p 0 380.00p 0 395.00p -0.3 442.50p -0.3 457.50p 0 505.00p 0 520.00p -0.3 567.50p -0.3 582.50p 0 630.00p 0 645.00p -0.3 692.50p -0.3 707.50p 0 755.00p 0 770.00p -0.3 942.50p -0.3 957.50p 0)
Vt3p  st3p  vcc     PWL(0.00p -0.3 505.00p -0.3 520.00p 0 567.50p 0 582.50p -0.3 755.00p -0.3 770.00p 0 817.50p 0 832.50p -0.3 880.00p -0.3 895.00p 0 942.50p 0 957.50p -0.3)
Vt3n  st3n  vcc     PWL(0.00p 0 505.00p 0 520.00p -0.3 567.50p -0.3 582.50p 0 755.00p 0 770.00p -0.3 817.50p -0.3 832.50p 0 880.00p 0 895.00p -0.3 942.50p -0.3 957.50p 0)
Rt1p    st1p    t1p     50
Rt1n    st1n    t1n     50
Rt2p    st2p    t2p     50
Rt2n    st2n    t2n     50
Rt3p    st3p    t3p     50
Rt3n    st3n    t3n     50

Xdec    t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vccd 0  therm_dec

* 8 GHz clock at level L of vcc from followers, as from the clock buffer
Vck     sckp    vcc     PULSE(-0.3 0 0 15p 15p 47.5p 125p)
Vckb    sckn    vcc     PULSE(0 -0.3 0 15p 15p 47.5p 125p)
Rckp    sckp    ckbp    50
Rckn    sckn    ckbn    50
XQckp   vcc     ckbp    ckp   0  npn13G2 Nx=2
XQckn   vcc     ckbn    ckn   0  npn13G2 Nx=2
XMckp   ckp     ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMckn   ckn     ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xmsb    msbp msbn ckp ckn m0p m0n m1p m1n ibias vccd 0  cml_demux2 unit=12
Xlsb    lsbp lsbn ckp ckn l0p l0n l1p l1n ibias vccd 0  cml_demux2 unit=12

* ----------------------------------------------------------------------------
* demultiplexer: 16 Gb/s PRBS7 at level H of vccd, as from the decoder
* ----------------------------------------------------------------------------
Vdp     sdp     vccd    PWL(0.00p -0.3 505.00p -0.3 520.00p 0 630.00p 0 645.00p -0.3 880.00p -0.3 895.00p 0 942.50p 0 957.50p -0.3 1005.00p -0.3 1020.00p 0 1067.50p 0 1082.50p -0.3 1255.00p -0.3 1270.00p 0 1505.00p 0 1520.00p -0.3 1630.00p -0.3 1645.00p 0 1692.50p 0 1707.50p -0.3 1880.00p -0.3 1895.00p 0 1942.50p 0 1957.50p -0.3 2005.00p -0.3 2020.00p 0 2130.00p 0 2145.00p -0.3 2255.00p -0.3 2270.00p 0 2442.50p 0 2457.50p -0.3 2505.00p -0.3 2520.00p 0 2567.50p 0 2582.50p -0.3 2630.00p -0.3 2645.00p 0 2692.50p 0 2707.50p -0.3 2817.50p -0.3 2832.50p 0 3130.00p 0 3145.00p -0.3)
Vdn     sdn     vccd    PWL(0.00p 0 505.00p 0 520.00p -0.3 630.00p -0.3 645.00p 0 880.00p 0 895.00p -0.3 942.50p -0.3 957.50p 0 1005.00p 0 1020.00p -0.3 1067.50p -0.3 1082.50p 0 1255.00p 0 1270.00p -0.3 1505.00p -0.3 1520.00p 0 1630.00p 0 1645.00p -0.3 1692.50p -0.3 1707.50p 0 1880.00p 0 1895.00p -0.3 1942.50p -0.3 1957.50p 0 2005.00p 0 2020.00p -0.3 2130.00p -0.3 2145.00p 0 2255.00p 0 2270.00p -0.3 2442.50p -0.3 2457.50p 0 2505.00p 0 2520.00p -0.3 2567.50p -0.3 2582.50p 0 2630.00p 0 2645.00p -0.3 2692.50p -0.3 2707.50p 0 2817.50p 0 2832.50p -0.3 3130.00p -0.3 3145.00p 0)
Rdp     sdp     dp      50
Rdn     sdn     dn      50

* The 8 GHz falling edge sits at the centre of even symbols
Vck8p   s8p     vcc     PULSE(0 -0.3 223.75p 15p 15p 47.5p 125p)
Vck8n   s8n     vcc     PULSE(-0.3 0 223.75p 15p 15p 47.5p 125p)
Rck8p   s8p     b8p     50
Rck8n   s8n     b8n     50
XQ8p    vcc     b8p     ck8p  0  npn13G2 Nx=2
XQ8n    vcc     b8n     ck8n  0  npn13G2 Nx=2
XM8p    ck8p    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8n    ck8n    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vck4p   s4p     vcc     PULSE(0 -0.3 300p 15p 15p 110p 250p)
Vck4n   s4n     vcc     PULSE(-0.3 0 300p 15p 15p 110p 250p)
Rck4p   s4p     b4p     50
Rck4n   s4n     b4n     50
XQ4p    vcc     b4p     ck4p  0  npn13G2 Nx=1
XQ4n    vcc     b4n     ck4n  0  npn13G2 Nx=1
XM4p    ck4p    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4n    ck4n    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u

Xdmx    dp dn ck8p ck8n d0p d0n d1p d1n ibias vccd 0  cml_demux2 unit=12
Xld0    d0p d0n ck4p ck4n e0p e0n e1p e1n ibias vccd 0  cml_demux2 unit=6
Xld1    d1p d1n ck4p ck4n f0p f0n f1p f1n ibias vccd 0  cml_demux2 unit=6

.control
set num_threads=1
compose vfe values 2.625 2.375 2.5
compose vde values 2.375 2.625 2.5
set names = ( high_vcc high_vccd even )

* ----------------------------------------------------------------------------
* transient of each case
* ----------------------------------------------------------------------------
* Each case starts directly at the run's temperature. A temperature sweep
* from 26 C fails at its first point on the wcs card (the t1 follower),
* while the direct start converges at 110 C and at -20 C.
setplot const
let k = 0
foreach name $names
setplot const
let a = vfe[k]
let b = vde[k]
alterparam vccfe = $&a
alterparam vccde = $&b
reset
setplot const
let k = k + 1
let tranend = 0
tran 0.5p 3.3n 0 1p
let tranend = time[length(time)-1]
if tranend < 3.2999e-9
  echo "supply_skew: transient of $name failed, no figures"
  quit 1
end
let vcc_v = v(vcc)[length(time)-1]
let vccd_v = v(vccd)[length(time)-1]
echo "case = $name"
echo "vcc_v_$name = $&vcc_v"
echo "vccd_v_$name = $&vccd_v"

* decoder: Gray table and the smallest level at the symbol centres
let vmsb = v(msbp)-v(msbn)
let vlsb = v(lsbp)-v(lsbn)
compose expmsb values 0 0 0 1 0 1 0 1 0 1 1 1 0
compose explsb values 0 1 0 1 0 0 1 1 1 0 1 0 0
let errors = 0
let levelmin = 10
let j = 0
while j < 13
  let tmid = 200p + j*62.5p + 50p
  meas tran mval find vmsb at=$&tmid
  meas tran lval find vlsb at=$&tmid
  if (mval > 0) ne expmsb[j]
    let errors = errors + 1
  end
  if (lval > 0) ne explsb[j]
    let errors = errors + 1
  end
  let levelmin = min(levelmin, min(abs(mval), abs(lval)))
  let j = j + 1
end
let levelmin = levelmin*1e3
echo "decoder_table_errors_$name = $&errors"
echo "decoder_level_min_mv_$name = $&levelmin"
meas tran msbhi max v(msbp) from=300p to=1000p
meas tran msblo min v(msbp) from=300p to=1000p
meas tran lsbhi max v(lsbp) from=300p to=1000p
meas tran lsblo min v(lsbp) from=300p to=1000p
let swing = min(msbhi - msblo, lsbhi - lsblo)*1e3
echo "decoder_swing_min_mv_$name = $&swing"

let decvce = 10
let upvce = 10
let x = v(vccd) - v(xdec.t1sp)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(vccd) - v(xdec.t1sn)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(vccd) - v(xdec.t2sp)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(vccd) - v(xdec.t2sn)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(xdec.nu) - v(xdec.el)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(xdec.nlc) - v(xdec.el)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(lsbn) - v(xdec.nu)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(lsbp) - v(xdec.nu)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(lsbp) - v(xdec.nlc)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(xdec.nm1) - v(xdec.em)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(xdec.nm2) - v(xdec.em)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(msbn) - v(xdec.nm1)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(vccd) - v(xdec.nm1)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(msbp) - v(xdec.nm2)
meas tran xlow min x from=200p to=3.3n
let decvce = min(decvce, xlow)
let x = v(lsbn) - v(xdec.nu)
meas tran xlow min x from=200p to=3.3n
let upvce = min(upvce, xlow)
let x = v(lsbp) - v(xdec.nu)
meas tran xlow min x from=200p to=3.3n
let upvce = min(upvce, xlow)
echo "decoder_vce_min_v_$name = $&decvce"
echo "decoder_upper_pair_vce_min_v_$name = $&upvce"

* demultiplexer: bits 70 ps after each rising 8 GHz edge from the third on
compose even values 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
compose odd values 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0
let vd0 = v(d0p)-v(d0n)
let vd1 = v(d1p)-v(d1n)
let errs = 0
let levelmin = 10
let j = 2
while j < 24
  let ts = 200p + (2*j+1.5)*62.5p + 70p
  meas tran a0 find vd0 at=$&ts
  meas tran a1 find vd1 at=$&ts
  if (a0 > 0) ne even[j]
    let errs = errs + 1
  end
  if (a1 > 0) ne odd[j]
    let errs = errs + 1
  end
  let levelmin = min(levelmin, min(abs(a0), abs(a1)))
  let j = j + 1
end
let levelmin = levelmin*1e3
echo "demux_bit_errors_$name = $&errs"
echo "demux_level_min_mv_$name = $&levelmin"
meas tran d0hi max v(d0p) from=1n to=3.3n
meas tran d0lo min v(d0p) from=1n to=3.3n
meas tran d1hi max v(d1p) from=1n to=3.3n
meas tran d1lo min v(d1p) from=1n to=3.3n
let swing = min(d0hi - d0lo, d1hi - d1lo)*1e3
echo "demux_swing_min_mv_$name = $&swing"

let dmxvce = 10
let clkvce = 10
let x = v(xdmx.an) - v(xdmx.atrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.ap) - v(xdmx.atrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.an) - v(xdmx.ahld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.ap) - v(xdmx.ahld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.atrk) - v(xdmx.atail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.ahld) - v(xdmx.atail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d1n) - v(xdmx.btrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d1p) - v(xdmx.btrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d1n) - v(xdmx.bhld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d1p) - v(xdmx.bhld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.btrk) - v(xdmx.btail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.bhld) - v(xdmx.btail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.cn) - v(xdmx.ctrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.cp) - v(xdmx.ctrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.cn) - v(xdmx.chld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.cp) - v(xdmx.chld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.ctrk) - v(xdmx.ctail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.chld) - v(xdmx.ctail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.fn) - v(xdmx.dtrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.fp) - v(xdmx.dtrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.fn) - v(xdmx.dhld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.fp) - v(xdmx.dhld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.dtrk) - v(xdmx.dtail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.dhld) - v(xdmx.dtail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d0n) - v(xdmx.etrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d0p) - v(xdmx.etrk)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d0n) - v(xdmx.ehld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(d0p) - v(xdmx.ehld)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.etrk) - v(xdmx.etail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.ehld) - v(xdmx.etail)
meas tran xlow min x from=200p to=3.3n
let dmxvce = min(dmxvce, xlow)
let x = v(xdmx.atrk) - v(xdmx.atail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.ahld) - v(xdmx.atail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.btrk) - v(xdmx.btail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.bhld) - v(xdmx.btail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.ctrk) - v(xdmx.ctail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.chld) - v(xdmx.ctail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.dtrk) - v(xdmx.dtail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.dhld) - v(xdmx.dtail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.etrk) - v(xdmx.etail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
let x = v(xdmx.ehld) - v(xdmx.etail)
meas tran xlow min x from=200p to=3.3n
let clkvce = min(clkvce, xlow)
echo "demux_vce_min_v_$name = $&dmxvce"
echo "demux_clock_pair_vce_min_v_$name = $&clkvce"
end
rusage cputime
.endc
.end

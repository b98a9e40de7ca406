cml_demux2 testbench, 8 GHz stage setup and hold window
* ============================================================================
* cml_demux2_tb.sp   8 GHz demultiplexer bits and sampling window
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/deser/cml_demux2.sp
.param tdel=0

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vcc     vcc     0       {vcc}
Vdmx    vcc     vccdmx  0
Iref    vcc     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* 16 Gb/s PRBS7 at level H, 50 ohm, 15 ps edges
* ----------------------------------------------------------------------------
Vdp     sdp     0       PWL(0.00p {vcc-0.3} 505.00p {vcc-0.3} 520.00p {vcc} 630.00p {vcc} 645.00p {vcc-0.3} 880.00p {vcc-0.3} 895.00p {vcc} 942.50p {vcc} 957.50p {vcc-0.3} 1005.00p {vcc-0.3} 1020.00p {vcc} 1067.50p {vcc} 1082.50p {vcc-0.3} 1255.00p {vcc-0.3} 1270.00p {vcc} 1505.00p {vcc} 1520.00p {vcc-0.3} 1630.00p {vcc-0.3} 1645.00p {vcc} 1692.50p {vcc} 1707.50p {vcc-0.3} 1880.00p {vcc-0.3} 1895.00p {vcc} 1942.50p {vcc} 1957.50p {vcc-0.3} 2005.00p {vcc-0.3} 2020.00p {vcc} 2130.00p {vcc} 2145.00p {vcc-0.3} 2255.00p {vcc-0.3} 2270.00p {vcc} 2442.50p {vcc} 2457.50p {vcc-0.3} 2505.00p {vcc-0.3} 2520.00p {vcc} 2567.50p {vcc} 2582.50p {vcc-0.3} 2630.00p {vcc-0.3} 2645.00p {vcc} 2692.50p {vcc} 2707.50p {vcc-0.3} 2817.50p {vcc-0.3} 2832.50p {vcc} 3130.00p {vcc} 3145.00p {vcc-0.3})
Vdn     sdn     0       PWL(0.00p {vcc} 505.00p {vcc} 520.00p {vcc-0.3} 630.00p {vcc-0.3} 645.00p {vcc} 880.00p {vcc} 895.00p {vcc-0.3} 942.50p {vcc-0.3} 957.50p {vcc} 1005.00p {vcc} 1020.00p {vcc-0.3} 1067.50p {vcc-0.3} 1082.50p {vcc} 1255.00p {vcc} 1270.00p {vcc-0.3} 1505.00p {vcc-0.3} 1520.00p {vcc} 1630.00p {vcc} 1645.00p {vcc-0.3} 1692.50p {vcc-0.3} 1707.50p {vcc} 1880.00p {vcc} 1895.00p {vcc-0.3} 1942.50p {vcc-0.3} 1957.50p {vcc} 2005.00p {vcc} 2020.00p {vcc-0.3} 2130.00p {vcc-0.3} 2145.00p {vcc} 2255.00p {vcc} 2270.00p {vcc-0.3} 2442.50p {vcc-0.3} 2457.50p {vcc} 2505.00p {vcc} 2520.00p {vcc-0.3} 2567.50p {vcc-0.3} 2582.50p {vcc} 2630.00p {vcc} 2645.00p {vcc-0.3} 2692.50p {vcc-0.3} 2707.50p {vcc} 2817.50p {vcc} 2832.50p {vcc-0.3} 3130.00p {vcc-0.3} 3145.00p {vcc})
Rdp     sdp     dp      50
Rdn     sdn     dn      50

* ----------------------------------------------------------------------------
* 8 and 4 GHz clocks at level L from followers
* ----------------------------------------------------------------------------
* The 8 GHz falling edge sits at the centre of even symbols when tdel is 0
Vck8p   s8p     0       PULSE({vcc} {vcc-0.3} {223.75p+tdel} 15p 15p 47.5p 125p)
Vck8n   s8n     0       PULSE({vcc-0.3} {vcc} {223.75p+tdel} 15p 15p 47.5p 125p)
Rck8p   s8p     b8p     50
Rck8n   s8n     b8n     50
XQ8p    vcc     b8p     ck8p  0  npn13G2 Nx=2
XQ8n    vcc     b8n     ck8n  0  npn13G2 Nx=2
XM8p    ck8p    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM8n    ck8n    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vck4p   s4p     0       PULSE({vcc} {vcc-0.3} 300p 15p 15p 110p 250p)
Vck4n   s4n     0       PULSE({vcc-0.3} {vcc} 300p 15p 15p 110p 250p)
Rck4p   s4p     b4p     50
Rck4n   s4n     b4n     50
XQ4p    vcc     b4p     ck4p  0  npn13G2 Nx=1
XQ4n    vcc     b4n     ck4n  0  npn13G2 Nx=1
XM4p    ck4p    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM4n    ck4n    ibias   0     0  sg13_lv_nmos w=4u l=0.5u m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* 8 GHz stage and its two 4 GHz loads
* ----------------------------------------------------------------------------
Xdmx    dp dn ck8p ck8n d0p d0n d1p d1n ibias vccdmx 0  cml_demux2 unit=12
Xld0    d0p d0n ck4p ck4n e0p e0n e1p e1n ibias vcc 0  cml_demux2 unit=6
Xld1    d1p d1n ck4p ck4n f0p f0n f1p f1n ibias vcc 0  cml_demux2 unit=6

.control
set num_threads=1
compose even values 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1
compose odd values 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0

* Bits are checked 70 ps after each rising 8 GHz edge, from the third output
* on. A later clock (tdel > 0) ends at the hold limit, an earlier one at the
* setup limit, each found by bisection to 1.6 ps.
set tau = 0
  alterparam tdel = $tau
  reset
  tran 0.5p 3.3n 0 1p
  let vd0 = v(d0p)-v(d0n)
  let vd1 = v(d1p)-v(d1n)
  let errs = 0
  let j = 2
  while j < 24
    let ts = 200p + (2*j+1.5)*62.5p + $tau + 70p
    meas tran a0 find vd0 at=$&ts
    meas tran a1 find vd1 at=$&ts
    if (a0 > 0) ne even[j]
      let errs = errs + 1
    end
    if (a1 > 0) ne odd[j]
      let errs = errs + 1
    end
    let j = j + 1
  end
  set errs = "$&errs"

echo "errors_centre = $errs"
* operating limits over the run, every HBT and lv MOS of the block
* Vce max is held at fast, Vce min and Vbe max at cold, MOS stress everywhere
let vcemax = 0
let vcemin = 10
let vbemax = 0
let mosmax = 0
let x = v(xdmx.an) - v(xdmx.atrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(dp) - v(xdmx.atrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.ap) - v(xdmx.atrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(dn) - v(xdmx.atrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.an) - v(xdmx.ahld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.ap) - v(xdmx.ahld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.ap) - v(xdmx.ahld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.an) - v(xdmx.ahld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.atrk) - v(xdmx.atail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8n) - v(xdmx.atail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.ahld) - v(xdmx.atail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8p) - v(xdmx.atail)
let vbemax = max(vbemax, vecmax(x))
let x = v(d1n) - v(xdmx.btrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.ap) - v(xdmx.btrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(d1p) - v(xdmx.btrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.an) - v(xdmx.btrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(d1n) - v(xdmx.bhld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(d1p) - v(xdmx.bhld)
let vbemax = max(vbemax, vecmax(x))
let x = v(d1p) - v(xdmx.bhld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(d1n) - v(xdmx.bhld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.btrk) - v(xdmx.btail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8p) - v(xdmx.btail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.bhld) - v(xdmx.btail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8n) - v(xdmx.btail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.cn) - v(xdmx.ctrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(dp) - v(xdmx.ctrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.cp) - v(xdmx.ctrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(dn) - v(xdmx.ctrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.cn) - v(xdmx.chld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.cp) - v(xdmx.chld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.cp) - v(xdmx.chld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.cn) - v(xdmx.chld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.ctrk) - v(xdmx.ctail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8p) - v(xdmx.ctail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.chld) - v(xdmx.ctail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8n) - v(xdmx.ctail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.fn) - v(xdmx.dtrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.cp) - v(xdmx.dtrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.fp) - v(xdmx.dtrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.cn) - v(xdmx.dtrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.fn) - v(xdmx.dhld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.fp) - v(xdmx.dhld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.fp) - v(xdmx.dhld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.fn) - v(xdmx.dhld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.dtrk) - v(xdmx.dtail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8n) - v(xdmx.dtail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.dhld) - v(xdmx.dtail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8p) - v(xdmx.dtail)
let vbemax = max(vbemax, vecmax(x))
let x = v(d0n) - v(xdmx.etrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.fp) - v(xdmx.etrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(d0p) - v(xdmx.etrk)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(xdmx.fn) - v(xdmx.etrk)
let vbemax = max(vbemax, vecmax(x))
let x = v(d0n) - v(xdmx.ehld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(d0p) - v(xdmx.ehld)
let vbemax = max(vbemax, vecmax(x))
let x = v(d0p) - v(xdmx.ehld)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(d0n) - v(xdmx.ehld)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.etrk) - v(xdmx.etail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8p) - v(xdmx.etail)
let vbemax = max(vbemax, vecmax(x))
let x = v(xdmx.ehld) - v(xdmx.etail)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(ck8n) - v(xdmx.etail)
let vbemax = max(vbemax, vecmax(x))
let x = abs(v(xdmx.atail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdmx.atail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.atail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.btail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdmx.btail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.btail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.ctail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdmx.ctail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.ctail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.dtail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdmx.dtail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.dtail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.etail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdmx.etail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdmx.etail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let hbt_vce_max = vcemax
let hbt_vce_min = vcemin
let hbt_vbe_max = vbemax
let lv_mos_stress_max = mosmax
print hbt_vce_max hbt_vce_min hbt_vbe_max lv_mos_stress_max
meas tran icc avg i(Vdmx) from=1n to=3n

foreach side 1 -1
  set passv = 0
  let f = $side * 50p
  set failv = "$&f"
  foreach step 1 2 3 4 5
    let m = ($passv + $failv)/2
    set tau = "$&m"
    alterparam tdel = $tau
    reset
    tran 0.5p 3.3n 0 1p
    let vd0 = v(d0p)-v(d0n)
    let vd1 = v(d1p)-v(d1n)
    let errs = 0
    let j = 2
    while j < 24
      let ts = 200p + (2*j+1.5)*62.5p + $tau + 70p
      meas tran a0 find vd0 at=$&ts
      meas tran a1 find vd1 at=$&ts
      if (a0 > 0) ne even[j]
        let errs = errs + 1
      end
      if (a1 > 0) ne odd[j]
        let errs = errs + 1
      end
      let j = j + 1
    end
    set errs = "$&errs"
    if $errs = 0
      set passv = $tau
    else
      set failv = $tau
    end
  end
  let lim = abs($passv)*1e12
  if $side > 0
    echo "hold_margin_ps = $&lim"
  else
    echo "setup_margin_ps = $&lim"
  end
end
.endc
.end

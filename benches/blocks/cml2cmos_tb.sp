cml2cmos testbench, delay, levels and data to clock match
* ============================================================================
* cml2cmos_tb.sp   CML to CMOS delay, levels and match
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/deser/cml2cmos.sp

* ----------------------------------------------------------------------------
* supplies and bias
* ----------------------------------------------------------------------------
Vcc     vcc     0       {vcc}
Vdd     vdd     0       {vdd}
Vccd    vcc     vccd    0
Vddd    vdd     vddd    0
Iref    vcc     ibias   100u
XMref   ibias   ibias   0   0  sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* 2 Gb/s data, 15 ps edges, and 2 GHz clock, 40 ps edges, level H, 50 ohm
* ----------------------------------------------------------------------------
Vdp     sdp     0       PWL(0.00p {vcc-0.3} 742.50p {vcc-0.3} 757.50p {vcc} 1242.50p {vcc} 1257.50p {vcc-0.3} 1742.50p {vcc-0.3} 1757.50p {vcc} 2742.50p {vcc} 2757.50p {vcc-0.3} 3742.50p {vcc-0.3} 3757.50p {vcc} 5242.50p {vcc} 5257.50p {vcc-0.3} 6742.50p {vcc-0.3} 6757.50p {vcc} 7242.50p {vcc} 7257.50p {vcc-0.3} 7742.50p {vcc-0.3} 7757.50p {vcc} 8742.50p {vcc} 8757.50p {vcc-0.3} 9242.50p {vcc-0.3} 9257.50p {vcc} 9742.50p {vcc} 9757.50p {vcc-0.3})
Vdn     sdn     0       PWL(0.00p {vcc} 742.50p {vcc} 757.50p {vcc-0.3} 1242.50p {vcc-0.3} 1257.50p {vcc} 1742.50p {vcc} 1757.50p {vcc-0.3} 2742.50p {vcc-0.3} 2757.50p {vcc} 3742.50p {vcc} 3757.50p {vcc-0.3} 5242.50p {vcc-0.3} 5257.50p {vcc} 6742.50p {vcc} 6757.50p {vcc-0.3} 7242.50p {vcc-0.3} 7257.50p {vcc} 7742.50p {vcc} 7757.50p {vcc-0.3} 8742.50p {vcc-0.3} 8757.50p {vcc} 9242.50p {vcc} 9257.50p {vcc-0.3} 9742.50p {vcc-0.3} 9757.50p {vcc})
Rdp     sdp     inp     50
Rdn     sdn     inn     50
Vckp    sckp    0       PULSE({vcc-0.3} {vcc} 250p 40p 40p 210p 500p)
Vckn    sckn    0       PULSE({vcc} {vcc-0.3} 250p 40p 40p 210p 500p)
Rckp    sckp    ckp     50
Rckn    sckn    ckn     50

* ----------------------------------------------------------------------------
* converters, each loaded by a CMOS flip-flop input equivalent
* ----------------------------------------------------------------------------
Xdata   inp inn dout ibias vccd vddd 0  cml2cmos
Xclock  ckp ckn cout ibias vcc  vdd  0  cml2cmos
XMld1   dl      dout    0    0    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMld2   dl      dout    vdd  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMlc1   cl      cout    0    0    sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMlc2   cl      cout    vdd  vdd  sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
set failed = 0

* A failed transient leaves an empty or short plot, and a failed measure
* keeps its old value, so both are checked and print no figure.
setplot const
let tranend = 0
tran 1p 10.5n 0 2p
let tranend = time[length(time)-1]
if tranend < 10.4999e-9
  echo "cml2cmos_tb: transient failed, no figures"
  quit 1
end
let half = mean(v(vdd))/2
let vin = v(inp)-v(inn)
let vck = v(ckp)-v(ckn)

* data: every edge from the input crossing to the output crossing
let dmax = 0
let dmin = 1
let dmissed = 0
let k = 1
while k <= 12
  let tin = -1
  let tout = -1
  meas tran tin when vin=0 cross=$&k
  meas tran tout when v(dout)=$&half cross=$&k
  if (tin lt 0) + (tout lt 0) > 0
    let dmissed = dmissed + 1
  else
    let d = tout - tin
    if d > dmax
      let dmax = d
    end
    if d < dmin
      let dmin = d
    end
  end
  let k = k + 1
end
if dmissed > 0
  echo "cml2cmos_tb: $&dmissed of 12 data edges not measured"
  echo "data_delay_max_ps = failed"
  echo "data_delay_min_ps = failed"
  set failed = 1
else
  let dmax_ps = dmax*1e12
  let dmin_ps = dmin*1e12
  echo "data_delay_max_ps = $&dmax_ps"
  echo "data_delay_min_ps = $&dmin_ps"
end

* clock: the same over 20 edges
let cmax = 0
let cmin = 1
let cmissed = 0
let k = 1
while k <= 20
  let tin = -1
  let tout = -1
  meas tran tin when vck=0 cross=$&k
  meas tran tout when v(cout)=$&half cross=$&k
  if (tin lt 0) + (tout lt 0) > 0
    let cmissed = cmissed + 1
  else
    let d = tout - tin
    if d > cmax
      let cmax = d
    end
    if d < cmin
      let cmin = d
    end
  end
  let k = k + 1
end
if cmissed > 0
  echo "cml2cmos_tb: $&cmissed of 20 clock edges not measured"
  echo "clock_delay_max_ps = failed"
  echo "clock_delay_min_ps = failed"
  set failed = 1
else
  let cmax_ps = cmax*1e12
  let cmin_ps = cmin*1e12
  echo "clock_delay_max_ps = $&cmax_ps"
  echo "clock_delay_min_ps = $&cmin_ps"
end
if (dmissed + cmissed) > 0
  echo "data_clock_mismatch_ps = failed"
else
  let match = max(abs(dmax - cmin), abs(cmax - dmin))*1e12
  echo "data_clock_mismatch_ps = $&match"
end

* operating limits over the run, every HBT and lv MOS of the block
* Vce max is held at fast, Vce min and Vbe max at cold, MOS stress everywhere
let vcemax = 0
let vcemin = 10
let vbemax = 0
let mosmax = 0
let x = v(vccd) - v(xdata.ap)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(inp) - v(xdata.ap)
let vbemax = max(vbemax, vecmax(x))
let x = v(vccd) - v(xdata.an)
let vcemax = max(vcemax, vecmax(x))
let vcemin = min(vcemin, vecmin(x))
let x = v(inn) - v(xdata.an)
let vbemax = max(vbemax, vecmax(x))
let x = abs(v(xdata.bp) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdata.bp))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bp) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bn) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdata.bn))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bn) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(xdata.tail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bp) - v(xdata.tail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bp) - v(xdata.d1))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bp) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(xdata.tail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bn) - v(xdata.tail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bn) - v(xdata.d2))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.bn) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.tail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - v(xdata.tail))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.tail) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(ibias) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(xdata.x))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d1) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(xdata.y))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.d2) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - v(xdata.x))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.y) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(xdata.z))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(xdata.z))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.x) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(dout) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(dout))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(dout) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - 0)
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(dout) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(dout))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(dout) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let x = abs(v(xdata.z) - v(vddd))
let mosmax = max(mosmax, vecmax(x))
let hbt_vce_max = vcemax
let hbt_vce_min = vcemin
let hbt_vbe_max = vbemax
let lv_mos_stress_max = mosmax
print hbt_vce_max hbt_vce_min hbt_vbe_max lv_mos_stress_max

* levels, stress on the lv gates, currents
meas tran outhi max v(dout) from=1n to=10.5n
meas tran outlo min v(dout) from=1n to=10.5n
meas tran gatemax max v(xdata.bp) from=1n to=10.5n
meas tran gatemin min v(xdata.bp) from=1n to=10.5n
meas tran icc avg i(Vccd) from=1n to=10.5n
meas tran idd avg i(Vddd) from=1n to=10.5n
if $failed = 1
  quit 1
end
.endc
.end

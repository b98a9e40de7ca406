cmos 1:2 first stage, sampling window against data skew
* ============================================================================
* cmos_window.sp   CMOS 1:2 first stage sampling window
* ============================================================================

.include ../corners/tt.spice
.include ../../circuits/deser/cmos_demux2.sp
.include ../../circuits/deser/cmos_div2.sp

.param skew = 0

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
Vdd        vdd          0            {vdd}
Vss        vss          0            0

* ----------------------------------------------------------------------------
* 2 GHz clock and 2 Gb/s PRBS7, each through a cml2cmos output stage
* ----------------------------------------------------------------------------
* Data at the pins changes on the rising edge of the 2 GHz clock when skew
* is zero. A positive skew makes the data later.
Vck_src    ck_src       0            pulse(0 {vdd} 0 30p 30p 220p 500p)
Vd_src     d_src        0            pwl(
+ 0p {vdd}  30p 0  3000p 0  3030p {vdd}  3500p {vdd}  3530p 0  6000p 0  6030p {vdd}  7000p {vdd}
+ 7030p 0  9000p 0  9030p {vdd}  9500p {vdd}  9530p 0  10000p 0  10030p {vdd}  10500p {vdd}
+ 10530p 0  12000p 0  12030p {vdd}  14000p {vdd}  14030p 0  15000p 0  15030p {vdd}  15500p {vdd}
+ 15530p 0  17000p 0  17030p {vdd}  17500p {vdd}  17530p 0  18000p 0  18030p {vdd}  19000p {vdd}
+ 19030p 0  20000p 0  20030p {vdd}  21500p {vdd}  21530p 0  22000p 0  22030p {vdd}  22500p {vdd}
+ 22530p 0  23000p 0  23030p {vdd}  23500p {vdd}  23530p 0  24500p 0  24530p {vdd}  27000p {vdd}
+ 27030p 0  27500p 0  27530p {vdd}  28000p {vdd}  28030p 0  30000p 0  30030p {vdd}  31500p {vdd}
+ 31530p 0  33000p 0  33030p {vdd}  33500p {vdd}  33530p 0  34500p 0  34530p {vdd}  35000p {vdd}
+ 35030p 0  36000p 0  36030p {vdd}  37000p {vdd}  37030p 0  37500p 0  37530p {vdd}  38500p {vdd}
+ 38530p 0  39000p 0  39030p {vdd}  39500p {vdd}  39530p 0  40000p 0  40030p {vdd}  41000p {vdd}
+ 41030p 0  41500p 0  41530p {vdd}  43500p {vdd}  43530p 0  44000p 0  44030p {vdd}  45000p {vdd}
+ 45030p 0  46500p 0  46530p {vdd}  47500p {vdd}  47530p 0  48000p 0  48030p {vdd}  48500p {vdd}
+ 48530p 0  49500p 0  49530p {vdd}  50000p {vdd}  50030p 0  50500p 0  50530p {vdd}  52000p {vdd}
+ 52030p 0  52500p 0  52530p {vdd}  54000p {vdd}  54030p 0  55000p 0  55030p {vdd}  56000p {vdd}
+ 56030p 0  57000p 0  57030p {vdd}  57500p {vdd}  57530p 0  58000p 0  58030p {vdd}  58500p {vdd}
+ 58530p 0  59000p 0  59030p {vdd}  59500p {vdd}  59530p 0  60000p 0  60030p {vdd}  63500p {vdd}
+ ) r=0 td={1n+skew}
Xck_n1     ck_mid       ck_src       vss          vss  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u; cml2cmos output stage
Xck_p1     ck_mid       ck_src       vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u; cml2cmos output stage
Xck_n2     ck2          ck_mid       vss          vss  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u; cml2cmos output stage
Xck_p2     ck2          ck_mid       vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u; cml2cmos output stage
Xd_n1      d_mid        d_src        vss          vss  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u; cml2cmos output stage
Xd_p1      d_mid        d_src        vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u; cml2cmos output stage
Xd_n2      d            d_mid        vss          vss  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u; cml2cmos output stage
Xd_p2      d            d_mid        vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u; cml2cmos output stage
Xdd_n1     dd_mid       d_src        vss          vss  sg13_lv_nmos w=1.00u l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u m=16; other 16 lines, cml2cmos output stage
Xdd_p1     dd_mid       d_src        vdd          vdd  sg13_lv_pmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u m=16; other 16 lines, cml2cmos output stage
Xdd_n2     dd           dd_mid       vss          vss  sg13_lv_nmos w=2.00u l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u m=16; other 16 lines, cml2cmos output stage
Xdd_p2     dd           dd_mid       vdd          vdd  sg13_lv_pmos w=4.00u l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u m=16; other 16 lines, cml2cmos output stage
Cw_ck2     ck2          vss          10f                                          ; estimated wire load
Cw_d       d            vss          10f                                          ; estimated wire load
Cw_dd      dd           vss          160f                                         ; estimated wire load

* ----------------------------------------------------------------------------
* first two dividers
* ----------------------------------------------------------------------------
Xdiv1      ck2          ck1          vdd          vss  cmos_div2 drive=2
Xdiv2      ck1          ck500        vdd          vss  cmos_div2 drive=3
Cw_ck1     ck1          vss          60f                                          ; estimated wire load
Cw_ck500   ck500        vss          100f                                         ; estimated wire load
.ic v(xdiv1.state)=0 v(xdiv2.state)=0

* ----------------------------------------------------------------------------
* first stage of 17 lines, the line under test and 16 more with m=16
* ----------------------------------------------------------------------------
Xs1        d            ck1          s1_0         s1_1         vdd          vss  cmos_demux2
Xo1        dd           ck1          o1_0         o1_1         vdd          vss  cmos_demux2 m=16
Cw_s1_0    s1_0         vss          10f                                          ; estimated wire load
Cw_s1_1    s1_1         vss          10f                                          ; estimated wire load
Cw_o1_0    o1_0         vss          160f                                         ; estimated wire load
Cw_o1_1    o1_1         vss          160f                                         ; estimated wire load

* ----------------------------------------------------------------------------
* second stage loads
* ----------------------------------------------------------------------------
* The data inputs of the second stage are two latch gates each, and the
* 500 MHz net carries the clock pins of all 34 second stage demultiplexers.
Xl_s1_0_n  l_s1_0       s1_0         vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u; two latch data gates
Xl_s1_0_p  l_s1_0       s1_0         vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u; two latch data gates
Xl_s1_1_n  l_s1_1       s1_1         vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u; two latch data gates
Xl_s1_1_p  l_s1_1       s1_1         vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u; two latch data gates
Xl_o1_0_n  l_o1_0       o1_0         vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16; two latch data gates
Xl_o1_0_p  l_o1_0       o1_0         vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u m=16; two latch data gates
Xl_o1_1_n  l_o1_1       o1_1         vss          vss  sg13_lv_nmos w=0.60u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=16; two latch data gates
Xl_o1_1_p  l_o1_1       o1_1         vdd          vdd  sg13_lv_pmos w=1.20u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u m=16; two latch data gates
Xclock_load vss          ck500        c_0          c_1          vdd          vss  cmos_demux2 m=34

* ----------------------------------------------------------------------------
* skew search
* ----------------------------------------------------------------------------
* Each side is found by bisection in 11 ps steps between zero skew and
* 350 ps, which reaches past half a bit. A run passes when every first stage output bit matches the PRBS7.
.control
set num_threads=1
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let tend = 40n
let late_pass = 0
let late_fail = 350p
let early_pass = 0
let early_fail = -350p
let nominal_pass = 0
let step = 0
while step lt 11
  if step eq 0
    let skew_now = 0
  else
    if step lt 6
      let skew_now = (late_pass + late_fail)/2
    else
      let skew_now = (early_pass + early_fail)/2
    end
  end
  alterparam skew = $&skew_now
  reset
  tran 20p 40n
  let vh = v(vdd)[0]/2
  meas tran tfirst when v(ck1)=$&vh rise=1 td=8n > /dev/null
  let npairs = floor((tend - 0.6n - tfirst)/1n) + 1
  let pair = vector(2)
  let offset = -1
  let errors = 0
  let k = 0
  while k lt npairs
    let tk = tfirst + k*1n
    meas tran value find v(s1_0) at=$&tk > /dev/null
    let pair[0] = value gt vh
    meas tran value find v(s1_1) at=$&tk > /dev/null
    let pair[1] = value gt vh
    if k lt 4
      let first = vector(8)
      if k eq 0
        let head = vector(8)
      end
      let head[2*k] = pair[0]
      let head[2*k+1] = pair[1]
      if k eq 3
        let o = 0
        while o lt 127
          let match = 1
          let j = 0
          while j lt 8
            if prbs[(o + j) % 127] ne head[j]
              let match = 0
            end
            let j = j + 1
          end
          if match eq 1
            let offset = o
          end
          let o = o + 1
        end
      end
    else
      if prbs[(offset + 2*k) % 127] ne pair[0]
        let errors = errors + 1
      end
      if prbs[(offset + 2*k + 1) % 127] ne pair[1]
        let errors = errors + 1
      end
    end
    let k = k + 1
  end
  if offset lt 0
    let errors = 2*npairs
  end
  let pass = errors eq 0
  if step eq 0
    let nominal_pass = pass
  end
  if step gt 0
    if step lt 6
      if pass
        let late_pass = skew_now
      else
        let late_fail = skew_now
      end
    else
      if pass
        let early_pass = skew_now
      else
        let early_fail = skew_now
      end
    end
  end
  let step = step + 1
end
let bits_checked = 2*(npairs - 4)
let window_late_ps = late_pass*1e12
let window_early_ps = -early_pass*1e12
let window_margin_ps = window_late_ps
if window_early_ps lt window_margin_ps
  let window_margin_ps = window_early_ps
end
if nominal_pass eq 0
  let window_margin_ps = 0
end
print bits_checked nominal_pass window_early_ps window_late_ps window_margin_ps
.endc

.end

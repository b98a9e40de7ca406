cmos 1:8 deserialiser, one line with its divider chain
* ============================================================================
* cmos_deser8.sp   one line of CMOS 1:8 with the divider chain
* ============================================================================

.include ../corners/tt.spice
.include ../../circuits/deser/cmos_demux2.sp
.include ../../circuits/deser/cmos_div2.sp

.param skew = 0

* ----------------------------------------------------------------------------
* supplies
* ----------------------------------------------------------------------------
* The line under test and the dividers have their own sources so that their
* currents can be read apart.
Vline      vdd_line     0            {vdd}
Vdivider   vdd_div      0            {vdd}
Vbench     vdd          0            {vdd}
Vss        vss          0            0

* ----------------------------------------------------------------------------
* 2 GHz clock and 2 Gb/s PRBS7, each through a cml2cmos output stage
* ----------------------------------------------------------------------------
* Data at the pins changes on the rising edge of the 2 GHz clock when skew
* is zero, as it leaves the CML 1:8 in the lane.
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
* divider chain
* ----------------------------------------------------------------------------
Xdiv1      ck2          ck1          vdd_div      vss  cmos_div2 drive=2
Xdiv2      ck1          ck500        vdd_div      vss  cmos_div2 drive=3
Xdiv3      ck500        wclk         vdd_div      vss  cmos_div2 drive=5
Cw_ck1     ck1          vss          60f                                          ; estimated wire load
Cw_ck500   ck500        vss          100f                                         ; estimated wire load
Cw_wclk    wclk         vss          150f                                         ; estimated wire load
.ic v(xdiv1.state)=0 v(xdiv2.state)=0 v(xdiv3.state)=0

* ----------------------------------------------------------------------------
* line under test, 1:2 three times
* ----------------------------------------------------------------------------
Xs1        d            ck1          s1_0         s1_1         vdd_line     vss  cmos_demux2
Xs2_0      s1_0         ck500        s2_0         s2_2         vdd_line     vss  cmos_demux2
Xs2_1      s1_1         ck500        s2_1         s2_3         vdd_line     vss  cmos_demux2
Xs3_0      s2_0         wclk         w0           w4           vdd_line     vss  cmos_demux2
Xs3_1      s2_1         wclk         w1           w5           vdd_line     vss  cmos_demux2
Xs3_2      s2_2         wclk         w2           w6           vdd_line     vss  cmos_demux2
Xs3_3      s2_3         wclk         w3           w7           vdd_line     vss  cmos_demux2
Cw_s1_0    s1_0         vss          10f                                          ; estimated wire load
Cw_s1_1    s1_1         vss          10f                                          ; estimated wire load
Cw_s2_0    s2_0         vss          10f                                          ; estimated wire load
Cw_s2_1    s2_1         vss          10f                                          ; estimated wire load
Cw_s2_2    s2_2         vss          10f                                          ; estimated wire load
Cw_s2_3    s2_3         vss          10f                                          ; estimated wire load

* ----------------------------------------------------------------------------
* other 16 lines, one instance per tree position with m=16
* ----------------------------------------------------------------------------
Xo1        dd           ck1          o1_0         o1_1         vdd          vss  cmos_demux2 m=16
Xo2_0      o1_0         ck500        o2_0         o2_2         vdd          vss  cmos_demux2 m=16
Xo2_1      o1_1         ck500        o2_1         o2_3         vdd          vss  cmos_demux2 m=16
Xo3_0      o2_0         wclk         ow0          ow4          vdd          vss  cmos_demux2 m=16
Xo3_1      o2_1         wclk         ow1          ow5          vdd          vss  cmos_demux2 m=16
Xo3_2      o2_2         wclk         ow2          ow6          vdd          vss  cmos_demux2 m=16
Xo3_3      o2_3         wclk         ow3          ow7          vdd          vss  cmos_demux2 m=16
Cw_o1_0    o1_0         vss          160f                                         ; estimated wire load
Cw_o1_1    o1_1         vss          160f                                         ; estimated wire load
Cw_o2_0    o2_0         vss          160f                                         ; estimated wire load
Cw_o2_1    o2_1         vss          160f                                         ; estimated wire load
Cw_o2_2    o2_2         vss          160f                                         ; estimated wire load
Cw_o2_3    o2_3         vss          160f                                         ; estimated wire load

* ----------------------------------------------------------------------------
* rx_core inputs
* ----------------------------------------------------------------------------
* Each word line ends in a 5 fF gate like a flip-flop input, and the word
* clock in the gate of a clock tree root buffer.
Xin0_n     in0          w0           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin0_p     in0          w0           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin1_n     in1          w1           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin1_p     in1          w1           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin2_n     in2          w2           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin2_p     in2          w2           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin3_n     in3          w3           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin3_p     in3          w3           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin4_n     in4          w4           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin4_p     in4          w4           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin5_n     in5          w5           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin5_p     in5          w5           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin6_n     in6          w6           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin6_p     in6          w6           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xin7_n     in7          w7           vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u; flip-flop input, 5 fF
Xin7_p     in7          w7           vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u; flip-flop input, 5 fF
Xoin0_n    oin0         ow0          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin0_p    oin0         ow0          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin1_n    oin1         ow1          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin1_p    oin1         ow1          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin2_n    oin2         ow2          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin2_p    oin2         ow2          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin3_n    oin3         ow3          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin3_p    oin3         ow3          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin4_n    oin4         ow4          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin4_p    oin4         ow4          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin5_n    oin5         ow5          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin5_p    oin5         ow5          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin6_n    oin6         ow6          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin6_p    oin6         ow6          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Xoin7_n    oin7         ow7          vss          vss  sg13_lv_nmos w=1.50u l=0.13u as=0.510p ad=0.510p ps=3.68u pd=3.68u m=16; other 16 lines
Xoin7_p    oin7         ow7          vdd          vdd  sg13_lv_pmos w=2.50u l=0.13u as=0.850p ad=0.850p ps=5.68u pd=5.68u m=16; other 16 lines
Cw_w0      w0           vss          20f                                          ; estimated wire load
Cw_w1      w1           vss          20f                                          ; estimated wire load
Cw_w2      w2           vss          20f                                          ; estimated wire load
Cw_w3      w3           vss          20f                                          ; estimated wire load
Cw_w4      w4           vss          20f                                          ; estimated wire load
Cw_w5      w5           vss          20f                                          ; estimated wire load
Cw_w6      w6           vss          20f                                          ; estimated wire load
Cw_w7      w7           vss          20f                                          ; estimated wire load
Cw_ow0     ow0          vss          320f                                         ; estimated wire load
Cw_ow1     ow1          vss          320f                                         ; estimated wire load
Cw_ow2     ow2          vss          320f                                         ; estimated wire load
Cw_ow3     ow3          vss          320f                                         ; estimated wire load
Cw_ow4     ow4          vss          320f                                         ; estimated wire load
Cw_ow5     ow5          vss          320f                                         ; estimated wire load
Cw_ow6     ow6          vss          320f                                         ; estimated wire load
Cw_ow7     ow7          vss          320f                                         ; estimated wire load
Xroot_n    root         wclk         vss          vss  sg13_lv_nmos w=3.00u l=0.13u as=1.020p ad=1.020p ps=6.68u pd=6.68u; clock tree root, 10 fF
Xroot_p    root         wclk         vdd          vdd  sg13_lv_pmos w=6.00u l=0.13u as=2.040p ad=2.040p ps=12.68u pd=12.68u; clock tree root, 10 fF

* ----------------------------------------------------------------------------
* run and checks
* ----------------------------------------------------------------------------
.control
set num_threads=1
tran 20p 104n
rusage trantime
let vh = v(vdd)[0]/2
let tend = 104n

* supply currents over whole words
meas tran tcur when v(wclk)=$&vh rise=1 td=20n > /dev/null
let tcur2 = tcur + 16n
meas tran iline avg i(vline) from=$&tcur to=$&tcur2 > /dev/null
meas tran idiv avg i(vdivider) from=$&tcur to=$&tcur2 > /dev/null
let line_current_ua = -iline*1e6
let divider_current_ua = -idiv*1e6
print line_current_ua divider_current_ua

* words read at the word clock rising edge, as rx_core captures them
compose prbs values 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
meas tran tfirst when v(wclk)=$&vh rise=1 td=12n > /dev/null
let nwords = floor((tend - 2n - tfirst)/4n) + 1
let word = vector(8)
let last = vector(8)
let offset = -1
let bit_errors = 0
let bits_compared = 0
let word_delay_min = 1
let word_delay_max = -1
let k = 0
while k lt nwords
  let tk = tfirst + k*4n
  let j = 0
  foreach line w0 w1 w2 w3 w4 w5 w6 w7
    meas tran value find v($line) at=$&tk > /dev/null
    let word[j] = value gt vh
    if k gt 0
      if word[j] ne last[j]
        let tprev = tk - 4n
        meas tran tchange when v($line)=$&vh cross=1 td=$&tprev > /dev/null
        let delay = tchange - tprev
        if delay lt word_delay_min
          let word_delay_min = delay
        end
        if delay gt word_delay_max
          let word_delay_max = delay
        end
      end
    end
    let j = j + 1
  end
  if k eq 0
    let o = 0
    while o lt 127
      let match = 1
      let j = 0
      while j lt 8
        let index = (o + j) % 127
        if prbs[index] ne word[j]
          let match = 0
        end
        let j = j + 1
      end
      if match eq 1
        let offset = o
      end
      let o = o + 1
    end
  else
    let j = 0
    while j lt 8
      let index = (offset + 8*k + j) % 127
      if prbs[index] ne word[j]
        let bit_errors = bit_errors + 1
      end
      let bits_compared = bits_compared + 1
      let j = j + 1
    end
  end
  let last = word
  let k = k + 1
end
if offset lt 0
  let bit_errors = bits_compared
end
print offset bits_compared bit_errors

* lines change half a word clock period after the capture edge
let word_delay_min_ns = word_delay_min*1e9
let word_delay_max_ns = word_delay_max*1e9
let word_hold_ns = word_delay_min_ns
let word_setup_ns = 4 - word_delay_max_ns
print word_delay_min_ns word_delay_max_ns word_hold_ns word_setup_ns

* distance from each data change to the sampling clock edges either side
let before_min = 1
let after_min = 1
foreach data d
  meas tran tlast when v($data)=$&vh cross=LAST > /dev/null
  let tlimit = tend - 500p - 20p
  if tlast lt tlimit
    let tlimit = tlast
  end
  meas tran tchange when v($data)=$&vh cross=1 td=12n > /dev/null
  while tchange lt tlimit
    meas tran tedge when v(ck1)=$&vh cross=1 td=$&tchange > /dev/null
    if tedge - tchange lt before_min
      let before_min = tedge - tchange
    end
    let tlow = tchange - 600p
    meas tran tedge when v(ck1)=$&vh cross=LAST from=$&tlow to=$&tchange > /dev/null
    if tchange - tedge lt after_min
      let after_min = tchange - tedge
    end
    let tnext = tchange + 1p
    meas tran tchange when v($data)=$&vh cross=1 td=$&tnext > /dev/null
  end
end
let stage1_edge_after_change_ps = before_min*1e12
let stage1_edge_before_change_ps = after_min*1e12
print stage1_edge_after_change_ps stage1_edge_before_change_ps
let before_min = 1
let after_min = 1
foreach data s1_0 s1_1
  meas tran tlast when v($data)=$&vh cross=LAST > /dev/null
  let tlimit = tend - 1000p - 20p
  if tlast lt tlimit
    let tlimit = tlast
  end
  meas tran tchange when v($data)=$&vh cross=1 td=12n > /dev/null
  while tchange lt tlimit
    meas tran tedge when v(ck500)=$&vh cross=1 td=$&tchange > /dev/null
    if tedge - tchange lt before_min
      let before_min = tedge - tchange
    end
    let tlow = tchange - 1200p
    meas tran tedge when v(ck500)=$&vh cross=LAST from=$&tlow to=$&tchange > /dev/null
    if tchange - tedge lt after_min
      let after_min = tchange - tedge
    end
    let tnext = tchange + 1p
    meas tran tchange when v($data)=$&vh cross=1 td=$&tnext > /dev/null
  end
end
let stage2_edge_after_change_ps = before_min*1e12
let stage2_edge_before_change_ps = after_min*1e12
print stage2_edge_after_change_ps stage2_edge_before_change_ps
let before_min = 1
let after_min = 1
foreach data s2_0 s2_1 s2_2 s2_3
  meas tran tlast when v($data)=$&vh cross=LAST > /dev/null
  let tlimit = tend - 2000p - 20p
  if tlast lt tlimit
    let tlimit = tlast
  end
  meas tran tchange when v($data)=$&vh cross=1 td=12n > /dev/null
  while tchange lt tlimit
    meas tran tedge when v(wclk)=$&vh cross=1 td=$&tchange > /dev/null
    if tedge - tchange lt before_min
      let before_min = tedge - tchange
    end
    let tlow = tchange - 2400p
    meas tran tedge when v(wclk)=$&vh cross=LAST from=$&tlow to=$&tchange > /dev/null
    if tchange - tedge lt after_min
      let after_min = tchange - tedge
    end
    let tnext = tchange + 1p
    meas tran tchange when v($data)=$&vh cross=1 td=$&tnext > /dev/null
  end
end
let stage3_edge_after_change_ps = before_min*1e12
let stage3_edge_before_change_ps = after_min*1e12
print stage3_edge_after_change_ps stage3_edge_before_change_ps
.endc

.end

rx_bias testbench, power-up with en low, then en high
* ============================================================================
* rx_bias_startup.sp   supply ramp, clock branch start-up, enable
* ============================================================================
.include ../corners/tt.spice
.include ../../circuits/bias/rx_bias.sp

* ----------------------------------------------------------------------------
* supplies ramp from zero in 100 ns, en rises at 400 ns
* ----------------------------------------------------------------------------
Vvcc     vcc     0       PWL(0 0 100n {vcc})
Vvdd     vdd     0       PWL(0 0 100n {vdd})
Ven      en      0       PWL(0 0 400n 0 401n {vdd})
Iref     vdd     iref    PWL(0 0 100n 100u)   ; reference rises with the supply

Xbias    iref en vref ib_clk ib_data ib_dac vcc vdd 0  rx_bias

* ----------------------------------------------------------------------------
* gate loads of the lane's tails
* ----------------------------------------------------------------------------
XMlclk   0  ib_clk   0  0  sg13_lv_nmos w=4u l=0.5u m=600  as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMldata  0  ib_data  0  0  sg13_lv_nmos w=4u l=0.5u m=2000 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMldac   0  ib_dac   0  0  sg13_lv_nmos w=4u l=0.5u m=100  as=1.36p ad=1.36p ps=8.68u pd=8.68u

.control
set num_threads=1
tran 0.5n 1400n 0 1n

* clock branch with en low, data branch held off
meas tran ib_clk_at_390n   find v(ib_clk)  at=390n
meas tran ib_data_at_390n  find v(ib_data) at=390n
meas tran ib_dac_at_390n   find v(ib_dac)  at=390n
meas tran vref_at_390n     find v(vref)    at=390n
meas tran ib_clk_final     find v(ib_clk)  at=1400n
meas tran ib_data_final    find v(ib_data) at=1400n
meas tran vref_final       find v(vref)    at=1400n
let clk_target  = 0.99 * ib_clk_final
let data_target = 0.99 * ib_data_final
let vref_target = 0.99 * vref_final
meas tran t_clk_up   when v(ib_clk)=clk_target   rise=1
meas tran t_data_up  when v(ib_data)=data_target rise=1
meas tran t_vref_up  when v(vref)=vref_target    rise=1
let clk_up_ns  = t_clk_up * 1e9
let data_up_ns = (t_data_up - 400n) * 1e9
let vref_up_ns = (t_vref_up - 400n) * 1e9
print clk_up_ns data_up_ns vref_up_ns
meas tran ib_clk_dip min v(ib_clk) from=400n to=1400n
.endc
.end

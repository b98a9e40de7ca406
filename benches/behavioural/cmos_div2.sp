* ============================================================================
* cmos_div2.sp   behavioural CMOS divide-by-two
* ============================================================================
.subckt cmos_div2 ck q vdd vss drive=2

bclock   clock  vss  v = u(v(ck) - 0.5*v(vdd))
abridge  [clock]  [clock_d]  bridge_in
aflop    qbar  clock_d  NULL  NULL  qd  qbar  flop
aout     [qd]  [qa]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop        d_dff(clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

bout  q  vss  v = v(vdd)*v(qa)

* net for the lane's .ic line
rstate  state  vss  1k

.ends cmos_div2

* ============================================================================
* cmos_demux2.sp   behavioural CMOS 1:2
* ============================================================================
* q0 carries the earlier bit. Both outputs change on the falling clock.

.subckt cmos_demux2 d ck q0 q1 vdd vss

bdata    data   vss  v = u(v(d) - 0.5*v(vdd))
bclock   clock  vss  v = u(v(ck) - 0.5*v(vdd))
abridge  [data clock]  [data_d clock_d]  bridge_in
ainvert  clock_d  clockbar_d  inverter

* early bit sampled on the rising edge and retimed, late one on the falling edge
aearly   data_d  clock_d     NULL  NULL  early  early_bar  flop
aretime  early   clockbar_d  NULL  NULL  q0d    q0_bar     flop
alate    data_d  clockbar_d  NULL  NULL  q1d    q1_bar     flop
aout     [q0d q1d]  [q0a q1a]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model inverter    d_inverter(rise_delay=1p fall_delay=1p)
.model flop        d_dff(clk_delay=40p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

bq0  q0  vss  v = v(vdd)*v(q0a)
bq1  q1  vss  v = v(vdd)*v(q1a)

.ends cmos_demux2

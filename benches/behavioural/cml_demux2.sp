* ============================================================================
* cml_demux2.sp   behavioural CML 1:2, ideal flip-flops
* ============================================================================
* d0 carries the earlier symbol. Both outputs change on the rising clock.

.subckt cml_demux2 dp dn ckp ckn d0p d0n d1p d1n ibias vcc vss unit=12

bdata    data   vss  v = 0.5 + 0.5*tanh((v(dp)-v(dn))/5m)
bclock   clock  vss  v = 0.5 + 0.5*tanh((v(ckp)-v(ckn))/5m)
abridge  [data clock]  [data_d clock_d]  bridge_in
ainvert  clock_d  clockbar_d  inverter

* early symbol sampled on the falling edge and retimed, late one on the rising edge
aearly   data_d   clockbar_d  NULL  NULL  early    early_bar    flop
aretime  early    clock_d     NULL  NULL  q0       q0_bar       flop
alate    data_d   clock_d     NULL  NULL  q1       q1_bar       flop
aout     [q0 q1]  [q0a q1a]   bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model inverter    d_inverter(rise_delay=1p fall_delay=1p)
.model flop        d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* level H outputs
bd0p  d0p  vss  v = v(vcc) - 0.3*(1 - v(q0a))
bd0n  d0n  vss  v = v(vcc) - 0.3*v(q0a)
bd1p  d1p  vss  v = v(vcc) - 0.3*(1 - v(q1a))
bd1n  d1n  vss  v = v(vcc) - 0.3*v(q1a)

.ends cml_demux2

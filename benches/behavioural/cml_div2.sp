* ============================================================================
* cml_div2.sp   behavioural CML divide-by-two, ideal flip-flop
* ============================================================================
* master_p and master_n only carry the .ic lines that the lane sets for the
* transistor divider.

.subckt cml_div2 ckp ckn qp qn ibias vcc vss units=10

bclock   clock  vss  v = 0.5 + 0.5*tanh((v(ckp)-v(ckn))/5m)
abridge  [clock]  [clock_d]  bridge_in
aflop    qbar  clock_d  NULL  NULL  q  qbar  flop
aout     [q]  [qa]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop        d_dff(clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* level H outputs
boutp  qp  vss  v = v(vcc) - 0.3*(1 - v(qa))
boutn  qn  vss  v = v(vcc) - 0.3*v(qa)

* nets for the lane's .ic lines
rmasterp  master_p  vcc  1k
rmastern  master_n  vcc  1k

.ends cml_div2

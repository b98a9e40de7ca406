* ============================================================================
* therm_dec.sp   behavioural Gray decoder, ideal gates
* ============================================================================
.subckt therm_dec t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vcc vss

* inputs
bt1  t1  vss  v = 0.5 + 0.5*tanh((v(t1p)-v(t1n))/5m)
bt2  t2  vss  v = 0.5 + 0.5*tanh((v(t2p)-v(t2n))/5m)
bt3  t3  vss  v = 0.5 + 0.5*tanh((v(t3p)-v(t3n))/5m)
abridge  [t1 t2 t3]  [t1d t2d t3d]  bridge_in

* MSB = t2, LSB = t1 and not t3
amsb  t2d           msbd  buffer
alsb  [t1d ~t3d]    lsbd  gate_and
aout  [msbd lsbd]   [msba lsba]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model buffer      d_buffer(rise_delay=8p fall_delay=8p)
.model gate_and    d_and(rise_delay=8p fall_delay=8p)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* level H outputs
bmsbp  msbp  vss  v = v(vcc) - 0.3*(1 - v(msba))
bmsbn  msbn  vss  v = v(vcc) - 0.3*v(msba)
blsbp  lsbp  vss  v = v(vcc) - 0.3*(1 - v(lsba))
blsbn  lsbn  vss  v = v(vcc) - 0.3*v(lsba)

.ends therm_dec

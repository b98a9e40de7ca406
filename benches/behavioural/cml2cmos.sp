* ============================================================================
* cml2cmos.sp   behavioural CML to CMOS converter
* ============================================================================
.subckt cml2cmos inp inn out ibias vcc vdd vss

bdata    data  vss  v = 0.5 + 0.5*tanh((v(inp)-v(inn))/5m)
abridge  [data]  [data_d]  bridge_in
adelay   data_d  delayed  buffer
aout     [delayed]  [outa]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model buffer      d_buffer(rise_delay=40p fall_delay=40p)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=30p t_fall=30p)

bout  out  vss  v = v(vdd)*v(outa)

.ends cml2cmos

* ============================================================================
* slicer.sp   behavioural slicer, ideal comparator and flip-flop
* ============================================================================
* With d8 low the threshold is +magnitude steps, with d8 high it is
* -(magnitude + 1) steps, 1.5625 mV a step.

.subckt slicer inp inn ckp ckn outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 ibias
+ vcc vdd vss

.param step = 1.5625m

* ----------------------------------------------------------------------------
* threshold and comparator
* ----------------------------------------------------------------------------
bmagnitude  magnitude  vss  v = u(v(d0)-0.6) + 2*u(v(d1)-0.6) + 4*u(v(d2)-0.6)
+   + 8*u(v(d3)-0.6) + 16*u(v(d4)-0.6) + 32*u(v(d5)-0.6) + 64*u(v(d6)-0.6)
+   + 128*u(v(d7)-0.6)
bthreshold  threshold  vss  v = {step}*(v(magnitude) - u(v(d8)-0.6)*(2*v(magnitude) + 1))
bcompare    compare    vss  v = 0.5 + 0.5*tanh((v(inp)-v(inn)-v(threshold))/0.5m)
bclock      clock      vss  v = 0.5 + 0.5*tanh((v(ckp)-v(ckn))/5m)

* preamp output nets, named as in the transistor slicer for DC threshold decks
bpreamp     prp  prn  v = v(inp) - v(inn) - v(threshold)
rpreamp     prn  vss  1k

* ----------------------------------------------------------------------------
* flip-flop on the rising clock
* ----------------------------------------------------------------------------
abridge  [compare clock]  [compare_d clock_d]  bridge_in
aflop    compare_d  clock_d  NULL  NULL  q  qbar  flop
aout     [q]  [qa]  bridge_out
.model bridge_in   adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model flop        d_dff(clk_delay=8p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bridge_out  dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

* level H outputs
boutp  outp  vss  v = v(vcc) - 0.3*(1 - v(qa))
boutn  outn  vss  v = v(vcc) - 0.3*v(qa)

.ends slicer

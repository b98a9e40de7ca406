* ============================================================================
* rx_bias.sp   behavioural bias stand-in, ideal bias voltages
* ============================================================================
.subckt rx_bias iref en vref ib_clk ib_data ib_dac vcc vdd vss

* reference current sink
riref  iref     vss  5.52k

* bias nets
bclk   ib_clk   vss  v = 0.552
bdata  ib_data  vss  v = 0.552*u(v(en)-0.6)
bdac   ib_dac   vss  v = 0.552*u(v(en)-0.6)
bref   vref     vss  v = 1.3*u(v(en)-0.6)

.ends rx_bias

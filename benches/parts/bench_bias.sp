* ============================================================================
* bench_bias.sp   bench reference current and rcal resistor
* ============================================================================

.subckt bench_bias iref rcal vdd vss
+ params: current=100u resistance=500 tolerance=0

* reference current into the receiver's diode-connected unit NMOS
iref      vdd    iref  dc {current}

* tolerance moves rcal inside its 1 % band (0.01 is the top of the band)
rcal      rcal   vss   {resistance*(1+tolerance)}

.ends bench_bias

* ============================================================================
* cross_slow_cold.spice   slow models at -20 C, far end 1.5 V
* ============================================================================
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.param vdd=1.14
.param vcc=2.375
.param vcm_far=1.5
* hand runs at this corner add .temp -20 in the run folder's copy; decks carry no .temp

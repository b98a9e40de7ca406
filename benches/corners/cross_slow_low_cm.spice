* ============================================================================
* cross_slow_low_cm.spice   slow models at 110 C, far end 0.3 V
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
.param vcm_far=0.3
* hand runs at this corner add .temp 110 in the run folder's copy; decks carry no .temp

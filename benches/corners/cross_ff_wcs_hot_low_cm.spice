* ============================================================================
* cross_ff_wcs_hot_low_cm.spice   fast transistors, slow passives, 110 C, far end 0.3 V
* ============================================================================
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.param vdd=1.14
.param vcc=2.375
.param vcm_far=0.3
* hand runs at this corner add .temp 110 in the run folder's copy; decks carry no .temp

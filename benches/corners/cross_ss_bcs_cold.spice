* ============================================================================
* cross_ss_bcs_cold.spice   slow transistors, fast passives at -20 C
* ============================================================================
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_bondpad.lib
.param vdd=1.14
.param vcc=2.375
.param vcm_far=0.3
* hand runs at this corner add .temp -20 in the run folder's copy; decks carry no .temp

* ============================================================================
* cross_fast_hot_high.spice   fast models, 110 C, high supplies, far end 1.5 V
* ============================================================================
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.include sg13g2_bondpad.lib
.param vdd=1.26
.param vcc=2.625
.param vcm_far=1.5
* hand runs at this corner add .temp 110 in the run folder's copy; decks carry no .temp

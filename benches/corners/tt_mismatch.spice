* ============================================================================
* tt_mismatch.spice   tt models with mismatch for hand runs
* ============================================================================
.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerMOShv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ_mismatch
.lib cornerHBT.lib hbt_typ_mismatch
.lib cornerDIO.lib dio_tt
.include sg13g2_bondpad.lib
.param vdd=1.2
.param vcc=2.5
.param vcm_far=0.9
* hand runs at this corner add .temp 27 in the run folder's copy; decks carry no .temp

* ============================================================================
* clk_source.sp   bench differential clock with real edges
* ============================================================================

.subckt clk_source outp outn vss
+ params: freq=16G phase=0 amplitude=0.3 vcm={vcc-0.3} edge=15p rsource=50

* The rising edge of outp starts at phase, which may take any sign and is
* wrapped into one period.
.param period = {1/freq}
.param start  = {phase - floor(phase*freq)*period}
.param width  = {period/2 - edge}

* ----------------------------------------------------------------------------
* open-circuit halves
* ----------------------------------------------------------------------------
* amplitude is the single-ended swing at a 100 ohm differential load, so
* each open-circuit side swings twice that.
vp        openp  vss   pulse({vcm-amplitude} {vcm+amplitude} {start} {edge} {edge} {width} {period})
vn        openn  vss   pulse({vcm+amplitude} {vcm-amplitude} {start} {edge} {edge} {width} {period})

* source impedance
rsourcep  openp  outp  {rsource}
rsourcen  openn  outn  {rsource}

.ends clk_source

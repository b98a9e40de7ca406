* ============================================================================
* clk_source.sp   bench differential clocks, edged and sinusoidal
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

* ----------------------------------------------------------------------------
* sinusoidal clock
* ----------------------------------------------------------------------------

.subckt clk_sine outp outn vss
+ params: freq=16G phase=0 amplitude=0.3 vcm={vcc-0.3} edge=15p rsource=50

* The rising zero crossing of outp sits where clk_source with the same phase
* crosses, half an edge after phase. A sine has no corners, so the
* simulator takes no breakpoints from it.
.param crossing = {phase + edge/2}
.param degrees  = {-360*(crossing*freq - floor(crossing*freq))}

vp        openp  vss   sin({vcm} {amplitude} {freq} 0 0 {degrees})
vn        openn  vss   sin({vcm} {-amplitude} {freq} 0 0 {degrees})

rsourcep  openp  outp  {rsource}
rsourcen  openn  outn  {rsource}

.ends clk_sine

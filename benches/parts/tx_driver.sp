* ============================================================================
* tx_driver.sp   bench PAM4 transmitter with pad load
* ============================================================================
* The deck must include a tx_pattern subckt written by prbs_pwl, because
* ngspice has no PWL source that reads a file.

.subckt tx_driver outp outn vss
+ params: vcm={vcm_far} vppd=0.8 rsource=50 cpad=150f

* ----------------------------------------------------------------------------
* pattern and far-end supply
* ----------------------------------------------------------------------------
xpattern  level  vss   tx_pattern
vcm       cm     vss   dc {vcm}

* ----------------------------------------------------------------------------
* driver halves
* ----------------------------------------------------------------------------
* The pattern gives the symbol (-3 to +3) in volts. vppd is the swing at a
* matched 100 ohm load, so each open-circuit side moves by symbol * vppd / 6.
ep        openp  cm    level  vss  {vppd/6}
en        openn  cm    level  vss  {-vppd/6}
rsourcep  openp  outp  {rsource}
rsourcen  openn  outn  {rsource}

* pad load
cpadp     outp   vss   {cpad}
cpadn     outn   vss   {cpad}

.ends tx_driver

* ============================================================================
* cml_clkbuf.sp   behavioural divided clock buffer, level H to L
* ============================================================================
.subckt cml_clkbuf inp inn outp outn ibias vcc vss units=20

* follower shift with a 10 ps output pole
bshiftp  xp    vss   v = v(inp) - 0.85
bshiftn  xn    vss   v = v(inn) - 0.85
rpolep   xp    outp  100
rpolen   xn    outn  100
cpolep   outp  vss   100f
cpolen   outn  vss   100f

.ends cml_clkbuf

* ============================================================================
* clk_buf.sp   behavioural 16 GHz clock buffer, level L out
* ============================================================================
.subckt clk_buf cinp cinn ckp ckn ibias vcc vss

rterm   cinp  cinn  100

* limiting stage with a 10 ps output pole
blimp   xp    vss   v = v(vcc) - 1.0 + 0.15*tanh((v(cinp)-v(cinn))/0.05)
blimn   xn    vss   v = v(vcc) - 1.0 - 0.15*tanh((v(cinp)-v(cinn))/0.05)
rpolep  xp    ckp   100
rpolen  xn    ckn   100
cpolep  ckp   vss   100f
cpolen  ckn   vss   100f

.ends clk_buf

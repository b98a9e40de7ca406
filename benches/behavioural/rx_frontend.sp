* ============================================================================
* rx_frontend.sp   behavioural front end, termination and linear CTLE
* ============================================================================
.subckt rx_frontend padp padn outp outn r0 r1 r2 r3 vref ibias en cal cm_ok
+ pk0 pk1 vcc vdd vss

* ----------------------------------------------------------------------------
* termination
* ----------------------------------------------------------------------------
rtermp  padp  tap   50
rtermn  padn  tap   50
ctap    tap   vss   10p

* ----------------------------------------------------------------------------
* CTLE
* ----------------------------------------------------------------------------
* attenuator
eatt    x0    vss   padp  padn  0.95

* zero at 2 GHz, pole at 4.5 GHz, 7 dB of peaking
rzero   x0    x1    1236
czero   x0    x1    64.4f
rshunt  x1    vss   1000

* output pole at 20 GHz
ebuf    x2    vss   x1    vss   1
rpole   x2    x3    100
cpole   x3    vss   79.6f

* output stage, -2 dB at DC, limiting beyond 300 mV, off while cal is high
bdiff   y     vss   v = 0.35*tanh(1.77*v(x3)/0.35)*(1 - u(v(cal)-0.6))
boutp   outp  vss   v = v(vcc) - 0.45 + 0.5*v(y)
boutn   outn  vss   v = v(vcc) - 0.45 - 0.5*v(y)

* common-mode flag
bcmok   cm_ok vss   v = v(vdd)*u(v(en)-0.6)

.ends rx_frontend

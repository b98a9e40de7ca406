* ============================================================================
* rx_frontend.sp   termination, common-mode shifter and CTLE
* ============================================================================
.subckt rx_frontend padp padn outp outn r0 r1 r2 r3 vref ibias en cal cm_ok
+ pk0 pk1 vcc vdd vss

Xterm    padp padn r0 r1 r2 r3 vcc vdd vss                      rx_term
Xshift   padp padn inp inn vref ibias en cm_ok vcc vdd vss      cm_shifter
Xctle    inp inn outp outn ibias cal pk0 pk1 vcc vdd vss        ctle

* wiring
Cpadp    padp    vss     3f    ; estimated wire load, pad to termination and shifter
Cpadn    padn    vss     3f    ; estimated wire load, pad to termination and shifter
Cinp     inp     vss     4f    ; estimated wire load, shifter to CTLE
Cinn     inn     vss     4f    ; estimated wire load, shifter to CTLE

.ends rx_frontend

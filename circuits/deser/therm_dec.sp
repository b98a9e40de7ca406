* ============================================================================
* therm_dec.sp   CML thermometer to Gray decoder
* ============================================================================
.subckt therm_dec t1p t1n t2p t2n t3p t3n msbp msbn lsbp lsbn ibias vcc vss

* ----------------------------------------------------------------------------
* level shift of t1 and t2
* ----------------------------------------------------------------------------
* The series rppd keeps the sink below 1.32 V at the fast corner, where the
* shifted node sits near 1.8 V.
XQ1p  vcc   t1p   t1sp  vss  npn13G2 Nx=1                    ; 0.3 mA follower
XQ1n  vcc   t1n   t1sn  vss  npn13G2 Nx=1                    ; 0.3 mA follower
XQ2p  vcc   t2p   t2sp  vss  npn13G2 Nx=1                    ; 0.3 mA follower
XQ2n  vcc   t2n   t2sn  vss  npn13G2 Nx=1                    ; 0.3 mA follower
XR1p  t1sp  s1p   vss  rppd w=1u l=7.5u                      ; 2 k, 0.6 V drop
XR1n  t1sn  s1n   vss  rppd w=1u l=7.5u                      ; 2 k, 0.6 V drop
XR2p  t2sp  s2p   vss  rppd w=1u l=7.5u                      ; 2 k, 0.6 V drop
XR2n  t2sn  s2n   vss  rppd w=1u l=7.5u                      ; 2 k, 0.6 V drop
XM1p  s1p   ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 3 units, sets the follower delay
XM1n  s1n   ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 3 units, sets the follower delay
XM2p  s2p   ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 3 units, sets the follower delay
XM2n  s2n   ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=3 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 3 units, sets the follower delay

* ----------------------------------------------------------------------------
* LSB gate, t1 AND NOT t3
* ----------------------------------------------------------------------------
XQl1  nu    t1sp  el   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQl2  nlc   t1sn  el   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQu1  lsbn  t3n   nu   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQu2  lsbp  t3p   nu   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQlc  lsbp  vcc   nlc  vss  npn13G2 Nx=2                     ; cascode, limits Vce at fast
XRlp  vcc   lsbp  vss  rppd w=2u l=2.04u                     ; 300 ohm, 0.3 V swing
XRln  vcc   lsbn  vss  rppd w=2u l=2.04u                     ; 300 ohm, 0.3 V swing
XMl   el    ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 mA

* Each off device of the lower pair leaves the emitter node above it without
* a DC path. A few uA to vss hold it one Vbe below the bases over it.
XRKu  nu    vss   vss  rhigh w=0.5u l=130u                   ; 390 kohm, 4 uA keep-alive
XRKlc nlc   vss   vss  rhigh w=0.5u l=130u                   ; 390 kohm, 4 uA keep-alive

* ----------------------------------------------------------------------------
* MSB buffer, delay replica of the LSB gate
* ----------------------------------------------------------------------------
* The switched node carries a second emitter (off device) so that it sees the
* same load as the upper pair node of the LSB gate.
XQm1  nm1   t2sp  em   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQm2  nm2   t2sn  em   vss  npn13G2 Nx=2                     ; 0.5 mA/Nx, Vbe 0.90 V cold
XQc1  msbn  vcc   nm1  vss  npn13G2 Nx=2                     ; cascode
XQd1  vcc   nm1   nm1  vss  npn13G2 Nx=2                     ; off dummy, load match
XQc2  msbp  vcc   nm2  vss  npn13G2 Nx=2                     ; cascode
XRmp  vcc   msbp  vss  rppd w=2u l=2.04u                     ; 300 ohm, 0.3 V swing
XRmn  vcc   msbn  vss  rppd w=2u l=2.04u                     ; 300 ohm, 0.3 V swing
XMm   em    ibias vss  vss  sg13_lv_nmos w=4u l=0.5u m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 1 mA
XRKm1 nm1   vss   vss  rhigh w=0.5u l=130u                   ; 390 kohm, 4 uA keep-alive
XRKm2 nm2   vss   vss  rhigh w=0.5u l=130u                   ; 390 kohm, 4 uA keep-alive

* ----------------------------------------------------------------------------
* wiring
* ----------------------------------------------------------------------------
Cw1   lsbp  vss  5f                                          ; estimated wire load
Cw2   lsbn  vss  5f                                          ; estimated wire load
Cw3   msbp  vss  5f                                          ; estimated wire load
Cw4   msbn  vss  5f                                          ; estimated wire load
.ends therm_dec

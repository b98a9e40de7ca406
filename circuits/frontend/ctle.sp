* ============================================================================
* ctle.sp   one-stage degenerated HBT CTLE
* ============================================================================
.subckt ctle inp inn outp outn ibias cal pk0 pk1 vcc vdd vss

* ----------------------------------------------------------------------------
* cal inverter and tail gate steering
* ----------------------------------------------------------------------------
XMcalp   calb   cal    vdd    vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum inverter
XMcaln   calb   cal    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum inverter

XMtpass  tgate  calb   ibias  vss   sg13_lv_nmos w=8u   l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; passes ibias while cal is low, wide for 30 ns at cold
XMtoff   tgate  cal    vss    vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; tails off in cal
XMkpass  kgate  cal    ibias  vss   sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; passes ibias while cal is high
XMkoff   kgate  calb   vss    vss   sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; cal source off in normal operation

* ----------------------------------------------------------------------------
* cascode and cal cascode bias
* ----------------------------------------------------------------------------
XRcas1   vcc    vcas   vss    rppd w=1u l=6.5u                                          ; vcas 0.86 vcc, 200 uA
XRcas2   vcas   vgcal  vss    rppd w=1u l=5.6u                                          ; vgcal 0.74 vcc
XRcas3   vgcal  vss    vss    rppd w=1u l=35.7u                                         ; 9.2 kohm
XCcas    vcas   vss    cap_cmim w=10u l=10u                                             ; cascode base decoupling
XCgcal   vgcal  vss    cap_cmim w=5u l=5u                                               ; cal cascode gate decoupling

* ----------------------------------------------------------------------------
* input pair, split tails
* ----------------------------------------------------------------------------
XQinp    colp   inp    emp    vss   npn13G2 Nx=5                                        ; 0.68 mA/Nx, Vbe 0.945 V at cold behind the channel
XQinn    coln   inn    emn    vss   npn13G2 Nx=5                                        ; as XQinp
XMtailp  emp    tgate  vss    vss   sg13_lv_nmos w=4u l=0.5u m=34 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 3.4 mA
XMtailn  emn    tgate  vss    vss   sg13_lv_nmos w=4u l=0.5u m=34 as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; 3.4 mA

* In cal the tails are off and the emitters have no DC path. A few uA to vss
* keep the pair and its cascode just on.
XRkp     emp    vss    vss    rhigh w=0.5u l=66u                                        ; 195 kohm, 3 uA keep-alive at 0.6 V
XRkn     emn    vss    vss    rhigh w=0.5u l=66u                                        ; 195 kohm, 3 uA keep-alive

* ----------------------------------------------------------------------------
* degeneration, Re || Ce with two switched steps
* ----------------------------------------------------------------------------
XRdeg    emp    emn    vss    rppd w=2u l=0.9u                                          ; 150 ohm, DC gain -2 dB
XCdeg    emp    emn    cap_cmim w=9u l=9u                                               ; 122 fF, peaking at code 00

XCpk0p   emp    pk0p   cap_cmim w=9u l=9u                                               ; step 1, 61 fF in series pair
XCpk0n   emn    pk0n   cap_cmim w=9u l=9u                                               ; step 1
XMpk0    pk0p   pk0    pk0n   vss   sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u   ; 20 ohm on
XCpk1p   emp    pk1p   cap_cmim w=13u l=13u                                             ; step 2, 127 fF in series pair
XCpk1n   emn    pk1n   cap_cmim w=13u l=13u                                             ; step 2
XMpk1    pk1p   pk1    pk1n   vss   sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u   ; 10 ohm on

* switch nodes held at vss so that an on switch sees the full vdd
XRpk0p   pk0p   vss    vss    rppd w=0.5u l=20u                                         ; 10 kohm
XRpk0n   pk0n   vss    vss    rppd w=0.5u l=20u                                         ; 10 kohm
XRpk1p   pk1p   vss    vss    rppd w=0.5u l=20u                                         ; 10 kohm
XRpk1n   pk1n   vss    vss    rppd w=0.5u l=20u                                         ; 10 kohm

* ----------------------------------------------------------------------------
* cascode and loads, crossed so that the stage does not invert
* ----------------------------------------------------------------------------
XQcasp   outn   vcas   colp   vss   npn13G2 Nx=5                                        ; pair Vce 0.5 V at cold, density as the pair
XQcasn   outp   vcas   coln   vss   npn13G2 Nx=5                                        ; as XQcasp
XRloadp  outp   top    vss    rppd w=10u l=2.5u                                         ; 71 ohm
XRloadn  outn   top    vss    rppd w=10u l=2.5u                                         ; 71 ohm
XRtop    vcc    top    vss    rppd w=20u l=2u                                           ; 29 ohm, common-mode drop

* ----------------------------------------------------------------------------
* cal current into the common node
* ----------------------------------------------------------------------------
* In cal the pair is off and no current flows in the loads, so both outputs
* sit exactly at top. The extra current pulls top down to the common mode
* that the outputs have in normal operation.
XMcalcas top    vgcal  calsrc vss   sg13_hv_nmos w=20u l=0.45u m=10 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; keeps 2 V off the lv bank
XMcalsrc calsrc kgate  vss    vss   sg13_lv_nmos w=4u l=0.5u m=158 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 15.8 mA in cal
XMbleed  calsrc ibias  vss    vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u          ; holds calsrc below 1.2 V when off

.ends ctle

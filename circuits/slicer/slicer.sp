* ============================================================================
* slicer.sp   HBT preamp with DAC threshold and CML master-slave latch
* ============================================================================

.subckt slicer inp inn ckp ckn outp outn d0 d1 d2 d3 d4 d5 d6 d7 d8 ibias vcc vdd vss

* ----------------------------------------------------------------------------
* Preamp
* ----------------------------------------------------------------------------
* Each emitter has its own tail, so no DC flows in the degeneration. At the
* threshold both devices carry equal current and the input difference drops
* across Re alone, which keeps the threshold linear in the DAC current.

XQp1    prn    inp    pep    vss  npn13G2 Nx=2                 ; 0.3 mA/Nx, Vbe 0.90 V at cold
XQp2    prp    inn    pen    vss  npn13G2 Nx=2                 ; matched to XQp1
XRe     pep    pen    vss  rppd w=2u l=7.66u                   ; 1015 ohm, 1.6 mV per DAC step
XRlp    vcc    prp    vss  rppd w=4u l=4.44u                   ; 300 ohm, output CM vcc - 0.3 V
XRln    vcc    prn    vss  rppd w=4u l=4.44u                   ; 300 ohm
Cwpp    prp    vss    5f                                       ; estimated wire load
Cwpn    prn    vss    5f                                       ; estimated wire load

* The tail resistors hold the MOS drain under 1.32 V at fast with the input
* common mode at vcc - 0.30 V, and above 0.25 V at cold at vcc - 0.65 V.
XRsp    pep    ptp    vss  rppd w=2u l=4.28u                   ; 580 ohm, 0.35 V
XRsn    pen    ptn    vss  rppd w=2u l=4.28u                   ; 580 ohm, 0.35 V
XMtp    ptp    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 0.6 mA, 1.6 x the largest DAC half
XMtn    ptn    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 0.6 mA

* ----------------------------------------------------------------------------
* Threshold DAC
* ----------------------------------------------------------------------------
XDAC    d0 d1 d2 d3 d4 d5 d6 d7 d8 prp prn ibias vcc vdd vss th_dac

* ----------------------------------------------------------------------------
* Gain stage
* ----------------------------------------------------------------------------
* The stage isolates the preamp from the master latch. Without it the latch
* state kicks back into the preamp load through the track pair and gives
* about 35 mV of hysteresis at the input. It also lifts the master input to
* level H.

XQg1    gn     prp    ge     vss  npn13G2 Nx=1                 ; 0.6 mA/Nx when switched
XQg2    gp     prn    ge     vss  npn13G2 Nx=1
XRgp    vcc    gp     vss  rppd w=2u l=3.66u                   ; 500 ohm, 0.3 V swing, CM vcc - 0.15 V
XRgn    vcc    gn     vss  rppd w=2u l=3.66u                   ; 500 ohm
XRgs    ge     gt     vss  rppd w=2u l=4.28u                   ; 580 ohm, same reason as XRsp
XMg     gt     ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 0.6 mA
Cwgp    gp     vss    5f                                       ; estimated wire load
Cwgn    gn     vss    5f                                       ; estimated wire load

* ----------------------------------------------------------------------------
* Master latch
* ----------------------------------------------------------------------------
* Transparent while the clock is low. The low 0.15 V swing lets the track
* pair clear the previous decision within the 31 ps half period.

XQmt1   mn     gp     mtr    vss  npn13G2 Nx=2                 ; 1 mA tail, 0.5 mA/Nx
XQmt2   mp     gn     mtr    vss  npn13G2 Nx=2
XQmh1   mn     mp     mhd    vss  npn13G2 Nx=2
XQmh2   mp     mn     mhd    vss  npn13G2 Nx=2
XQmc1   mtr    ckn    mtl    vss  npn13G2 Nx=2
XQmc2   mhd    ckp    mtl    vss  npn13G2 Nx=2
XRmp    vcc    mp     vss  rppd w=4u l=2.1u                    ; 150 ohm, 0.15 V swing
XRmn    vcc    mn     vss  rppd w=4u l=2.1u                    ; 150 ohm
XMm     mtl    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=10 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 1 mA

* The off clock device leaves its pair's emitter node without a DC path. A
* few uA to vss hold it one Vbe below the pair's bases, for the operating
* point and for a long time step.
XRkmt   mtr    vss    vss  rhigh w=0.5u l=130u                 ; 390 kohm, 4 uA keep-alive
XRkmh   mhd    vss    vss  rhigh w=0.5u l=130u                 ; 390 kohm, 4 uA keep-alive
Cwmp    mp     vss    5f                                       ; estimated wire load
Cwmn    mn     vss    5f                                       ; estimated wire load

* track pair neutralization
XCmn1   mp     gp     cap_cmim w=1.145u l=1.145u               ; 2.1 fF, base-collector C of XQmt2, 1.31 um2 over MIM.f
XCmn2   mn     gn     cap_cmim w=1.145u l=1.145u

* ----------------------------------------------------------------------------
* Slave latch
* ----------------------------------------------------------------------------
* Transparent while the clock is high.

XQst1   outn   mp     str    vss  npn13G2 Nx=1                 ; 1 mA/Nx, small Cbc toward the master
XQst2   outp   mn     str    vss  npn13G2 Nx=1
XQsh1   outn   outp   shd    vss  npn13G2 Nx=2
XQsh2   outp   outn   shd    vss  npn13G2 Nx=2
XQsc1   str    ckp    stl    vss  npn13G2 Nx=2
XQsc2   shd    ckn    stl    vss  npn13G2 Nx=2
XRsop   vcc    outp   vss  rppd w=2u l=2.1u                    ; 300 ohm, 0.3 V swing
XRson   vcc    outn   vss  rppd w=2u l=2.1u                    ; 300 ohm
XMs     stl    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=10 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; 1 mA
XRkst   str    vss    vss  rhigh w=0.5u l=130u                 ; 390 kohm, 4 uA keep-alive
XRksh   shd    vss    vss  rhigh w=0.5u l=130u                 ; 390 kohm, 4 uA keep-alive
Cwop    outp   vss    5f                                       ; estimated wire load
Cwon    outn   vss    5f                                       ; estimated wire load

* The 0.3 V output step reaches the master outputs through the track pair
* base-collector capacitance and pulls the new decision back toward the old
* one. Cross-connected MIM capacitors cancel that charge. They are about
* three times that capacitance, because the hysteresis kept falling up to
* this size while clock to output held. Shorted-emitter HBT copies did the
* same but sent the self-heating model to NaN in the operating point.
XCsn1   outn   mn     cap_cmim w=1.5u l=1.5u                   ; 3.6 fF, hysteresis 0.8 mV at tt
XCsn2   outp   mp     cap_cmim w=1.5u l=1.5u

.ends slicer

* ============================================================================
* th_dac.sp   9-bit signed threshold current DAC
* ============================================================================
* Every magnitude bit has two equal sources, one per side. A clear bit sends
* them to ioutp and ioutn, a set bit sends both to the side that d8 selects.
* With d8 low the threshold is +magnitude steps, with d8 high it is
* -(magnitude + 1) steps, so the 512 codes give 512 evenly spaced thresholds
* and no code change near zero moves more than the lowest bits.

.subckt th_dac d0 d1 d2 d3 d4 d5 d6 d7 d8 ioutp ioutn iref vcc vdd vss

* ----------------------------------------------------------------------------
* Output cascodes
* ----------------------------------------------------------------------------
* The bases sit 0.8 V below vcc so that the emitter nets stay under 1.32 V at
* fast and above 0.55 V at cold, and no cascode Vce exceeds 1.4 V.

XQp     ioutp  base   sump   vss  npn13G2 Nx=2                 ; 0.4 mA/Nx at full scale
XQn     ioutn  base   sumn   vss  npn13G2 Nx=2                 ; matched to XQp

XRbase  vcc    base   vss  rppd w=1u l=30.8u                   ; 8 kohm, 0.8 V at 100 uA
XHbase  base   vdd    bias   vss  sg13_hv_nmos w=10u l=0.45u ad=3.4p as=3.4p pd=20.7u ps=20.7u  ; 3.3 V cascode, base is near vcc
XMbase  bias   iref   vss    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; unit, 100 uA

* ----------------------------------------------------------------------------
* Keep-alive bleeds
* ----------------------------------------------------------------------------
* At full scale one output carries no bit current. A few uA hold its emitter
* one Vbe below the base, or it would float above 1.32 V.

XKp     sump   iref   vss    vss  sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; about 3 uA
XKn     sumn   iref   vss    vss  sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u  ; about 3 uA

* ----------------------------------------------------------------------------
* Half A sources
* ----------------------------------------------------------------------------
* Unit devices form an M-2M divider of one unit (100 uA). Single devices are
* the series arms, stacked pairs the shunt arms. Each shunt arm ends in a
* steering switch, which keeps its top device saturated. Bits 6 and 7 are
* built from the same stacked pairs as bit 5, because a plain unit device
* carries 3 %% more than the ladder and would leave a 3-step gap at code 127.

XLas0   na1    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; series arm
XLas1   na2    iref   na1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLas2   na3    iref   na2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLas3   na4    iref   na3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLas4   na5    iref   na4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

XLal5   ma5    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 50 uA
XLah5   sa5    iref   ma5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLal4   ma4    iref   na1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 25 uA
XLah4   sa4    iref   ma4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLal3   ma3    iref   na2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 12.5 uA
XLah3   sa3    iref   ma3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLal2   ma2    iref   na3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 6.25 uA
XLah2   sa2    iref   ma2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLal1   ma1    iref   na4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 3.125 uA
XLah1   sa1    iref   ma1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLal0   ma0    iref   na5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 1.5625 uA
XLah0   sa0    iref   ma0    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLalt   mat    iref   na5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; termination, 1.5625 uA
XLaht   sat    iref   mat    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

XMal6   ma6    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; two shunt arms, 64 steps
XMah6   sa6    iref   ma6    vss  sg13_lv_nmos w=4u l=0.5u m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMal7   ma7    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; four shunt arms, 128 steps
XMah7   sa7    iref   ma7    vss  sg13_lv_nmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ----------------------------------------------------------------------------
* Half B sources
* ----------------------------------------------------------------------------

XLbs0   nb1    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; series arm
XLbs1   nb2    iref   nb1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbs2   nb3    iref   nb2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbs3   nb4    iref   nb3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbs4   nb5    iref   nb4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

XLbl5   mb5    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 50 uA
XLbh5   sb5    iref   mb5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbl4   mb4    iref   nb1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 25 uA
XLbh4   sb4    iref   mb4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbl3   mb3    iref   nb2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 12.5 uA
XLbh3   sb3    iref   mb3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbl2   mb2    iref   nb3    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 6.25 uA
XLbh2   sb2    iref   mb2    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbl1   mb1    iref   nb4    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 3.125 uA
XLbh1   sb1    iref   mb1    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLbl0   mb0    iref   nb5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; shunt arm, 1.5625 uA
XLbh0   sb0    iref   mb0    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XLblt   mbt    iref   nb5    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; termination, 1.5625 uA
XLbht   sbt    iref   mbt    vss  sg13_lv_nmos w=4u l=0.5u ad=1.16p as=1.16p pd=8.58u ps=8.58u

XMbl6   mb6    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; two shunt arms, 64 steps
XMbh6   sb6    iref   mb6    vss  sg13_lv_nmos w=4u l=0.5u m=2 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMbl7   mb7    iref   vss    vss  sg13_lv_nmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u  ; four shunt arms, 128 steps
XMbh7   sb7    iref   mb7    vss  sg13_lv_nmos w=4u l=0.5u m=4 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ----------------------------------------------------------------------------
* Steering switches
* ----------------------------------------------------------------------------
* The sign bit steers each source first. On the positive side half A goes
* straight to ioutp and half B to a node that its bit sends to ioutp when set
* and to ioutn when clear, and the negative side mirrors this. A bit change
* then only moves the top switch pair, whose node always carries its
* current, so the DAC settles within a clock cycle. With the bit switch
* below, that node swung 0.4 V on a few uA and took 200 ps. The straight
* paths carry an always-on switch, so that every source sees two switches
* and the same drain voltage on either side. Termination A
* always follows the sign and termination B always joins ioutn, which makes
* the step from code +0 to code -0 one step wide.

XSatp   qat    d8b    sat    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; termination A follows the sign
XSatn   yat    d8     sat    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSatq   sump   vdd    qat    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSatr   sumn   vdd    yat    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSbt    qbt    vdd    sbt    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; always on
XSbtq   sumn   vdd    qbt    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

XSa0p   qa0    d8b    sa0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 1.6 uA
XSa0q   sump   vdd    qa0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa0n   ya0    d8     sa0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa0s   sumn   d0     ya0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa0c   sump   d0b    ya0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb0n   qb0    d8     sb0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb0q   sumn   vdd    qb0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb0p   yb0    d8b    sb0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb0s   sump   d0     yb0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb0c   sumn   d0b    yb0    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa1p   qa1    d8b    sa1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 3.1 uA
XSa1q   sump   vdd    qa1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa1n   ya1    d8     sa1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa1s   sumn   d1     ya1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa1c   sump   d1b    ya1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb1n   qb1    d8     sb1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb1q   sumn   vdd    qb1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb1p   yb1    d8b    sb1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb1s   sump   d1     yb1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb1c   sumn   d1b    yb1    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa2p   qa2    d8b    sa2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 6.3 uA
XSa2q   sump   vdd    qa2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa2n   ya2    d8     sa2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa2s   sumn   d2     ya2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa2c   sump   d2b    ya2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb2n   qb2    d8     sb2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb2q   sumn   vdd    qb2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb2p   yb2    d8b    sb2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb2s   sump   d2     yb2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb2c   sumn   d2b    yb2    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa3p   qa3    d8b    sa3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u   ; 12.5 uA
XSa3q   sump   vdd    qa3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa3n   ya3    d8     sa3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa3s   sumn   d3     ya3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa3c   sump   d3b    ya3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb3n   qb3    d8     sb3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb3q   sumn   vdd    qb3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb3p   yb3    d8b    sb3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb3s   sump   d3     yb3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSb3c   sumn   d3b    yb3    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XSa4p   qa4    d8b    sa4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u     ; 25 uA
XSa4q   sump   vdd    qa4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa4n   ya4    d8     sa4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa4s   sumn   d4     ya4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa4c   sump   d4b    ya4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb4n   qb4    d8     sb4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb4q   sumn   vdd    qb4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb4p   yb4    d8b    sb4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb4s   sump   d4     yb4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb4c   sumn   d4b    yb4    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa5p   qa5    d8b    sa5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u     ; 50 uA
XSa5q   sump   vdd    qa5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa5n   ya5    d8     sa5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa5s   sumn   d5     ya5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa5c   sump   d5b    ya5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb5n   qb5    d8     sb5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb5q   sumn   vdd    qb5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb5p   yb5    d8b    sb5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb5s   sump   d5     yb5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSb5c   sumn   d5b    yb5    vss  sg13_lv_nmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XSa6p   qa6    d8b    sa6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u     ; 100 uA
XSa6q   sump   vdd    qa6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSa6n   ya6    d8     sa6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSa6s   sumn   d6     ya6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSa6c   sump   d6b    ya6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSb6n   qb6    d8     sb6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSb6q   sumn   vdd    qb6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSb6p   yb6    d8b    sb6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSb6s   sump   d6     yb6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSb6c   sumn   d6b    yb6    vss  sg13_lv_nmos w=2u l=0.13u ad=0.58p as=0.58p pd=4.58u ps=4.58u
XSa7p   qa7    d8b    sa7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u     ; 200 uA
XSa7q   sump   vdd    qa7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSa7n   ya7    d8     sa7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSa7s   sumn   d7     ya7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSa7c   sump   d7b    ya7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSb7n   qb7    d8     sb7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSb7q   sumn   vdd    qb7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSb7p   yb7    d8b    sb7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSb7s   sump   d7     yb7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u
XSb7c   sumn   d7b    yb7    vss  sg13_lv_nmos w=4u l=0.13u ad=1.16p as=1.16p pd=8.58u ps=8.58u

* ----------------------------------------------------------------------------
* Code inverters
* ----------------------------------------------------------------------------
XIp0    d0b    d0     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u  ; static, minimum size
XIn0    d0b    d0     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp1    d1b    d1     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn1    d1b    d1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp2    d2b    d2     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn2    d2b    d2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp3    d3b    d3     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn3    d3b    d3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp4    d4b    d4     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn4    d4b    d4     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp5    d5b    d5     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn5    d5b    d5     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp6    d6b    d6     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn6    d6b    d6     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp7    d7b    d7     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn7    d7b    d7     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIp8    d8b    d8     vdd    vdd  sg13_lv_pmos w=1u l=0.13u ad=0.29p as=0.29p pd=2.58u ps=2.58u
XIn8    d8b    d8     vss    vss  sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends th_dac

* ============================================================================
* cm_shifter.sp   input common-mode shifter with error amplifier
* ============================================================================
.subckt cm_shifter padp padn inp inn vref ibias en cm_ok vcc vdd vss

* ----------------------------------------------------------------------------
* compensated attenuator
* ----------------------------------------------------------------------------
* Rs is 800 ohm rather than 200 ohm so that the largest shift (1.1 V) needs
* 1.3 mA instead of 4.5 mA. The source cascode at inp is then a quarter as
* wide, and its drain capacitance loads the pad through Cb.
XRsp   padp   inp    vss   rppd w=1u   l=2.8u   ; 800 ohm, carries up to 1.3 mA
XRsn   padn   inn    vss   rppd w=1u   l=2.8u   ; 800 ohm
XCbp   padp   inp    cap_cmim w=23u l=23u         ; 0.8 pF, Rs Cb = (Rcm || Rin) Cin
XCbn   padn   inn    cap_cmim w=23u l=23u         ; 0.8 pF
Cbotp  padp   vss    6f                           ; estimated wire load, Cb bottom plate
Cbotn  padn   vss    6f                           ; estimated wire load, Cb bottom plate
XRcmp  inp    sense  vss   rhigh w=0.5u l=17.5u ; 52 kohm, 65 Rs
XRcmn  inn    sense  vss   rhigh w=0.5u l=17.5u ; 52 kohm

* vref sees the same base-current drop as the sense node
XRvref vref   vrefi  vss   rhigh w=0.5u l=8.5u  ; 26 kohm, Rcm/2

* ----------------------------------------------------------------------------
* enable level shifter
* ----------------------------------------------------------------------------
XMeni  enb    en     vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMenp  enb    en     vdd   vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMlsa  off    en     vss   vss sg13_hv_nmos w=1u   l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u   ; pulls against a weak long pmos
XMlsb  offb   enb    vss   vss sg13_hv_nmos w=1u   l=0.45u as=0.6p ad=0.6p ps=3.2u pd=3.2u
XMlsc  off    offb   vcc   vcc sg13_hv_pmos w=0.3u l=1u    as=0.18p ad=0.18p ps=1.8u pd=1.8u
XMlsd  offb   off    vcc   vcc sg13_hv_pmos w=0.3u l=1u    as=0.18p ad=0.18p ps=1.8u pd=1.8u

* ----------------------------------------------------------------------------
* error amplifier
* ----------------------------------------------------------------------------
* Each side is four parallel instances because the kit draws one area error
* per instance whatever Nx is.
XQa1   ca     sense  ema   vss npn13G2 Nx=1     ; 25 uA each, four for matching
XQa2   ca     sense  ema   vss npn13G2 Nx=1
XQa3   ca     sense  ema   vss npn13G2 Nx=1
XQa4   ca     sense  ema   vss npn13G2 Nx=1
XQb1   cb     vrefi  emb   vss npn13G2 Nx=1     ; 25 uA each
XQb2   cb     vrefi  emb   vss npn13G2 Nx=1
XQb3   cb     vrefi  emb   vss npn13G2 Nx=1
XQb4   cb     vrefi  emb   vss npn13G2 Nx=1
XRdeg  ema    emb    vss   rhigh w=0.5u l=1.7u  ; 5 kohm, gm 0.2 mS for the loop bandwidth
* With en low the tails are off and the emitters have no DC path. A few uA
* to vss keep them one Vbe below the bases, here and at the window followers.
XMta   ema    ibias  tswa  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 uA
XMtb   emb    ibias  tswb  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 100 uA
XRka   ema    vss    vss   rhigh w=0.5u l=40u   ; 120 kohm, 4 uA keep-alive with en low
XRkb   emb    vss    vss   rhigh w=0.5u l=40u   ; 120 kohm, 4 uA keep-alive with en low
XMtsa  tswa   en     vss   vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMtsb  tswb   en     vss   vss sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The cascodes hold the pair below 1.4 V collector-emitter at the fast corner.
* They also keep n2 above vs - 1.32 V, the gate limit of the source devices.
XRc1   vcc    vcas   vss   rppd w=0.5u l=13.5u  ; divider, vcas 0.86 vcc
XRc2   vcas   vss    vss   rppd w=0.5u l=83u
XMca   na     vcas   ca    vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=14u pd=14u ; Vgs 0.9 V at slow
XMcb   n2     vcas   cb    vss sg13_hv_nmos w=10u l=0.45u ng=2 as=3.4p ad=3.4p ps=14u pd=14u

XMla   na     na     vcc   vcc sg13_hv_pmos w=160u l=2u ng=16 as=51p ad=48p ps=181u pd=179u   ; mirror load
XMlb   n2     na     vcc   vcc sg13_hv_pmos w=160u l=2u ng=16 as=51p ad=48p ps=181u pd=179u
XCc1   n2     vs     cap_cmim w=63u l=63u         ; 6 pF, half the dominant pole, about 40 MHz crossover
XCc2   n2     vs     cap_cmim w=63u l=63u         ; 6 pF, two squares because MIM.g caps a device at 5625 um2

* ----------------------------------------------------------------------------
* source side
* ----------------------------------------------------------------------------
* Each cascode sits in its own well on its source. With the well on vs its
* gate and drain saw 1.80 and 1.45 V to the well at fast, over the 1.32 V of
* sg13_lv, while on dp every terminal pair stays within about 1 V.
XMsw   vs     off    vcc   vcc sg13_hv_pmos w=240u l=0.45u ng=24 as=62p ad=58p ps=265u pd=250u ; supply switch, 0.1 V at 6 mA
XMsrc  dp     n2     vs    vs  sg13_lv_pmos w=48u l=0.13u ng=24 as=8.4p ad=8.2p ps=58u pd=57u ; low Vdsat, its drain is behind the cascode
XMcsp  inp    vcg    dp    dp  sg13_lv_pmos w=16u l=0.13u ng=8 as=2.7p ad=2.2p ps=21u pd=18u ; cascode, raises the output resistance; well on dp
XMsrcn dn     n2     vs    vs  sg13_lv_pmos w=48u l=0.13u ng=24 as=8.4p ad=8.2p ps=58u pd=57u
XMcsn  inn    vcg    dn    dn  sg13_lv_pmos w=16u l=0.13u ng=8 as=2.7p ad=2.2p ps=21u pd=18u ; well on dn
* cascode gate at vref - Vbe + 0.3 V
XQcg   vdd    vref   e0    vss npn13G2 Nx=1     ; on vref itself, so that vrefi and sense carry equal base currents
XRcg   vcg    e0     vss   rppd w=0.5u l=8.5u   ; 4.5 kohm
XMcgp  vcg    pb     vdd   vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 100 uA
* With en low, XMpk3 parks vcg at inp and XRcg takes e0 there too, up to
* 1.5 V. The hv switch keeps that off the lv sink, whose drain saw 1.50 V.
XMcgh  e0     offb   cgd   vss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; on at Vgs 2 V, drops 62 to 147 mV over the corners
XMcgn  cgd    ibias  cgsw  vss sg13_lv_nmos w=4u l=0.5u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 148 to 159 uA with XMcgh above it
XMcgs  cgsw   en     vss   vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpk3  vcg    off    inp   vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* With en low the supply switch is off and the source devices are parked at
* the input common mode, so that no lv junction sees more than 1.32 V.
XMpk1  vs     off    inp   vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u
XMpk2  n2     off    inp   vss sg13_hv_nmos w=0.5u l=0.45u as=0.3p ad=0.3p ps=2.2u pd=2.2u

* ----------------------------------------------------------------------------
* standing sink
* ----------------------------------------------------------------------------
* A fixed sink on each input lets the source devices alone close the loop, so
* the output stage has no crossover for a far end above vref. It must pull a
* 1.5 V far end down to a vref of 1.21 V (ff, bcs, 110 C) and still leave the
* source devices 0.2 mA for loop gain, so it takes 0.6 mA through Rs.
XMsk   nr     pb     vdd   vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u ; 100 uA copy
XQr    nr     nr     er    vss npn13G2 Nx=1     ; mirror reference
XRr    er     vss    vss   rppd w=0.5u l=3.7u   ; 2 kohm
* Four unit copies per side, because the kit draws one area error per
* instance: two devices per side left 19 mV rms of offset across Rs with a
* 1.5 V far end, four leave 13 mV (20 seeds at tt, failure log 6.13).
XQsp1  csp    nr     esp   vss npn13G2 Nx=1
XQsp2  csp    nr     esp   vss npn13G2 Nx=1
XQsp3  csp    nr     esp   vss npn13G2 Nx=1
XQsp4  csp    nr     esp   vss npn13G2 Nx=1
XQsn1  csn    nr     esn   vss npn13G2 Nx=1
XQsn2  csn    nr     esn   vss npn13G2 Nx=1
XQsn3  csn    nr     esn   vss npn13G2 Nx=1
XQsn4  csn    nr     esn   vss npn13G2 Nx=1
* The input rises to vref + 0.2 V with the top level, so the sink sees 1.41 V
* collector-emitter at tt. A series resistor drops 0.58 V of it.
XRscp  inp    csp    vss   rppd w=1u l=3.6u     ; 1 kohm, sink Vce under 1.1 V at fast, isolates the four collectors
XRscn  inn    csn    vss   rppd w=1u l=3.6u     ; 1 kohm
XRsp2  esp    vss    vss   rppd w=4u l=2.9u     ; 206 ohm, 0.58 mA, twice the reference per copy
XRsn2  esn    vss    vss   rppd w=4u l=2.9u
XMnro  nr     enb    vss   vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* window detector for cm_ok
* ----------------------------------------------------------------------------
XQws   vdd    sense  ws0   vss npn13G2 Nx=1     ; follower, collector on vdd for Vce
XQwr   vdd    vrefi  wr0   vss npn13G2 Nx=1
XRkws  ws0    vss    vss   rhigh w=0.5u l=40u   ; 120 kohm, 4 uA keep-alive with en low
XRkwr  wr0    vss    vss   rhigh w=0.5u l=40u   ; 120 kohm, 4 uA keep-alive with en low
XRwsa  ws0    ws1    vss   rppd w=1u l=5.5u     ; 1.5 kohm, drops both comparator inputs to 0.3 V
XRwsb  ws1    ws2    vss   rppd w=2u l=1.65u    ; 240 ohm, 20 mV threshold
XRwra  wr0    wr1    vss   rppd w=1u l=5.5u     ; 1.5 kohm
XRwrb  wr1    wr2    vss   rppd w=2u l=1.65u    ; 240 ohm
XRwrc  wr2    wr3    vss   rppd w=2u l=1.65u    ; 240 ohm
XMws   ws2    ibias  wssw  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwr   wr3    ibias  wrsw  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMwss  wssw   en     vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMwrs  wrsw   en     vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos comparator bias
XMpbn  pb     ibias  pbsw  vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMpbs  pbsw   en     vss   vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpbd  pb     pb     vdd   vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* high side, ws2 above wr1 means sense above vref + 20 mV
XMht   ht     pb     vdd   vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMh1   hm     wr1    ht    vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMh2   ho     ws2    ht    vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMh3   hm     hm     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMh4   ho     hm     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* low side, ws2 below wr3 means sense below vref - 20 mV
XMlt   lt     pb     vdd   vdd sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMl1   lm     ws2    lt    vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl2   lo     wr3    lt    vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMl3   lm     lm     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl4   lo     lm     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* second stages, hx and lx are high when the sense node is outside the window
XMh5   hx     ho     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; trips at the mirror current
XMh6   hx     pb     vdd   vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; half the tail
XMl5   lx     lo     vss   vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMl6   lx     pb     vdd   vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cm_ok = en and not (hx or lx)
XMo1   cm_ok  hx     vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo2   cm_ok  lx     vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo3   cm_ok  enb    vss   vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMo4   ok1    hx     vdd   vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u   ; three in series
XMo5   ok2    lx     ok1   vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMo6   cm_ok  enb    ok2   vdd sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends cm_shifter

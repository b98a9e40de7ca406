* ============================================================================
* rx_bias.sp   lane tail bias nets and CTLE input reference
* ============================================================================
.subckt rx_bias iref en vref ib_clk ib_data ib_dac vcc vdd vss

* ----------------------------------------------------------------------------
* enable inverter
* ----------------------------------------------------------------------------
XMenp    enb     en      vdd     vdd   sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; minimum inverter
XMenn    enb     en      vss     vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   ; minimum inverter

* ----------------------------------------------------------------------------
* clock branch, always on
* ----------------------------------------------------------------------------
* The bench current flows through XRin straight into the ib_clk unit device,
* so the clock branch needs no start-up and no mirror.
XRin     iref    ib_clk  vss     rppd w=2u l=0.5u                                          ; 100 ohm, isolates the port
XMclk    ib_clk  ib_clk  vss     vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit, 100 uA
XCclk    ib_clk  vss     cap_cmim w=30u l=30u                                              ; 1.35 pF beside 600 tail gates

* ----------------------------------------------------------------------------
* turn to vcc, behind en
* ----------------------------------------------------------------------------
XMtpass  tgate   en      ib_clk  vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; passes ib_clk while en is high
XMtoff   tgate   enb     vss     vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; turn off while en is low

* The cascode gate sits one hv Vgs above a unit Vgs, so the turn device runs
* at the Vds of the diode it copies and the copies stay within 3 %.
XRcg     vcc     vgc     vss     rppd w=0.5u l=23u                                         ; 12 kohm, about 100 uA
XMcgh    vgc     vgc     cgm     vss   sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 5 uA/um, as XMtcas
XMcgl    cgm     cgm     vss     vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; unit

XMturn   tdrain  tgate   vss     vss   sg13_lv_nmos w=4u l=0.5u m=7 as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 700 uA, seven copies
XMtcas   pdio    vgc     tdrain  vss   sg13_hv_nmos w=20u l=0.45u m=7 as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; keeps vcc off the lv turn
XMpdio   pdio    pdio    vcc     vcc   sg13_hv_pmos w=20u l=2u m=7 as=6.8p ad=6.8p ps=40.68u pd=40.68u     ; 100 uA per unit, long for output resistance

* ----------------------------------------------------------------------------
* data branch, off while en is low
* ----------------------------------------------------------------------------
XMpdata  ib_data pdio    vcc     vcc   sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 100 uA
XMdata   ib_data ib_data vss     vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
XMoffd   ib_data enb     vss     vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls to vss
XCdata   ib_data vss     cap_cmim w=50u l=50u                                              ; 3.75 pF beside 2000 tail gates

* ----------------------------------------------------------------------------
* DAC reference, off while en is low
* ----------------------------------------------------------------------------
XMpdac   ib_dac  pdio    vcc     vcc   sg13_hv_pmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 100 uA
XMdac    ib_dac  ib_dac  vss     vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; unit
XMoffc   ib_dac  enb     vss     vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; pulls to vss
XCdac    ib_dac  vss     cap_cmim w=20u l=20u                                              ; 0.6 pF

* ----------------------------------------------------------------------------
* CTLE input reference, Vbe(T) + I*R
* ----------------------------------------------------------------------------
XMpref   vref    pdio    vcc     vcc   sg13_hv_pmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u   ; 400 uA into the replica
XQrep    vref    vref    vrepe   vss   npn13G2 Nx=1                                        ; 0.4 mA, half the CTLE pair density
XRrep    vrepe   vss     vss     rppd w=1u l=4.6u                                          ; 1.25 kohm, 0.5 V of tail headroom
XCref    vref    vss     cap_cmim w=20u l=20u                                              ; 0.6 pF
XMoffr   vref    enb     vss     vss   sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; hv because vref reaches 1.4 V

.ends rx_bias

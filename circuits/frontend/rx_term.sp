* ============================================================================
* rx_term.sp   trimmed 100 ohm rsil termination
* ============================================================================
.subckt rx_term padp padn r0 r1 r2 r3 vcc vdd vss

* ----------------------------------------------------------------------------
* main arms and centre tap
* ----------------------------------------------------------------------------
XRmp padp   ctap vss rsil w=1.5u l=13.0u ; 66 ohm, 98 ohm differential untrimmed at fast
XRmn padn   ctap vss rsil w=1.5u l=13.0u
XCct ctap   vss  cap_cmim w=26.0u l=26.0u ; 1 pF, common-mode AC ground
Cwp  padp   vss  3.0f ; estimated wire load
Cwn  padn   vss  3.0f ; estimated wire load

* ----------------------------------------------------------------------------
* trim segments
* ----------------------------------------------------------------------------
* Each segment is an rppd pair with a transmission gate at the midpoint, where
* the pad common mode (0.4 to 1.5 V) sits. The hv nmos conducts at a low common
* mode. The lv pmos sits in a well tied to the centre tap, and its gate swings
* between rails at 0.24 V and 0.58 vcc, so that it stays within 1.32 V of every
* terminal while it conducts at a high common mode.
XRs1p padp  s1p vss rppd w=0.5u l=0.6u ; high-resistance rppd keeps the off segment light
XRs1n padn  s1n vss rppd w=0.5u l=0.6u
XMs1n s1p  g1  s1n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u ; small gate, its off capacitance loads the pad
XMs1p s1p  pg1 s1n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; well on the centre tap, so no lv junction sees the pad common mode
XPa1  pg1  g1  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb1  pg1  g1  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs2p padp  s2p vss rppd w=0.5u l=0.6u
XRs2n padn  s2n vss rppd w=0.5u l=0.6u
XMs2n s2p  g2  s2n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs2p s2p  pg2 s2n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa2  pg2  g2  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb2  pg2  g2  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs3p padp  s3p vss rppd w=0.5u l=0.6u
XRs3n padn  s3n vss rppd w=0.5u l=0.6u
XMs3n s3p  g3  s3n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs3p s3p  pg3 s3n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa3  pg3  g3  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb3  pg3  g3  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs4p padp  s4p vss rppd w=0.5u l=0.6u
XRs4n padn  s4n vss rppd w=0.5u l=0.6u
XMs4n s4p  g4  s4n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs4p s4p  pg4 s4n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa4  pg4  g4  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb4  pg4  g4  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs5p padp  s5p vss rppd w=0.5u l=0.6u
XRs5n padn  s5n vss rppd w=0.5u l=0.6u
XMs5n s5p  g5  s5n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs5p s5p  pg5 s5n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa5  pg5  g5  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb5  pg5  g5  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs6p padp  s6p vss rppd w=0.5u l=0.6u
XRs6n padn  s6n vss rppd w=0.5u l=0.6u
XMs6n s6p  g6  s6n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs6p s6p  pg6 s6n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa6  pg6  g6  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb6  pg6  g6  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs7p padp  s7p vss rppd w=0.5u l=0.6u
XRs7n padn  s7n vss rppd w=0.5u l=0.6u
XMs7n s7p  g7  s7n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs7p s7p  pg7 s7n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa7  pg7  g7  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb7  pg7  g7  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs8p padp  s8p vss rppd w=0.5u l=0.6u
XRs8n padn  s8n vss rppd w=0.5u l=0.6u
XMs8n s8p  g8  s8n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs8p s8p  pg8 s8n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa8  pg8  g8  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb8  pg8  g8  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs9p padp  s9p vss rppd w=0.5u l=0.6u
XRs9n padn  s9n vss rppd w=0.5u l=0.6u
XMs9n s9p  g9  s9n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs9p s9p  pg9 s9n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa9  pg9  g9  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb9  pg9  g9  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs10p padp  s10p vss rppd w=0.5u l=0.6u
XRs10n padn  s10n vss rppd w=0.5u l=0.6u
XMs10n s10p  g10  s10n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs10p s10p  pg10 s10n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa10  pg10  g10  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb10  pg10  g10  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs11p padp  s11p vss rppd w=0.5u l=0.6u
XRs11n padn  s11n vss rppd w=0.5u l=0.6u
XMs11n s11p  g11  s11n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs11p s11p  pg11 s11n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa11  pg11  g11  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb11  pg11  g11  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs12p padp  s12p vss rppd w=0.5u l=0.6u
XRs12n padn  s12n vss rppd w=0.5u l=0.6u
XMs12n s12p  g12  s12n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs12p s12p  pg12 s12n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa12  pg12  g12  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb12  pg12  g12  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs13p padp  s13p vss rppd w=0.5u l=0.6u
XRs13n padn  s13n vss rppd w=0.5u l=0.6u
XMs13n s13p  g13  s13n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs13p s13p  pg13 s13n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa13  pg13  g13  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb13  pg13  g13  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs14p padp  s14p vss rppd w=0.5u l=0.6u
XRs14n padn  s14n vss rppd w=0.5u l=0.6u
XMs14n s14p  g14  s14n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs14p s14p  pg14 s14n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa14  pg14  g14  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb14  pg14  g14  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs15p padp  s15p vss rppd w=0.5u l=0.6u
XRs15n padn  s15n vss rppd w=0.5u l=0.6u
XMs15n s15p  g15  s15n vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XMs15p s15p  pg15 s15n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa15  pg15  g15  rlo  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb15  pg15  g15  rhi  vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u

* ----------------------------------------------------------------------------
* pmos gate rails
* ----------------------------------------------------------------------------
XRh1 vcc    rhi  vss rppd w=0.5u l=40u ; 20 kohm, rhi 0.58 vcc
XRh2 rhi    vss  vss rppd w=0.5u l=56u
XRl1 vdd    rlo  vss rppd w=0.5u l=60u ; rlo 0.2 vdd
XRl2 rlo    vss  vss rppd w=0.5u l=14.5u
XCrh rhi    vss  cap_cmim w=10u l=10u
XCrl rlo    vss  cap_cmim w=10u l=10u

* ----------------------------------------------------------------------------
* level shifters to the vcc domain
* ----------------------------------------------------------------------------
XLa1 gb1  t1   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u ; pulls against a weak long pmos at 1.14 V drive
XLb1 g1   tb1  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc1 gb1  g1   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd1 g1   gb1  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa2 gb2  t2   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb2 g2   tb2  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc2 gb2  g2   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd2 g2   gb2  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa3 gb3  t3   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb3 g3   tb3  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc3 gb3  g3   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd3 g3   gb3  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa4 gb4  t4   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb4 g4   tb4  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc4 gb4  g4   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd4 g4   gb4  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa5 gb5  t5   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb5 g5   tb5  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc5 gb5  g5   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd5 g5   gb5  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa6 gb6  t6   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb6 g6   tb6  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc6 gb6  g6   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd6 g6   gb6  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa7 gb7  t7   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb7 g7   tb7  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc7 gb7  g7   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd7 g7   gb7  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa8 gb8  t8   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb8 g8   tb8  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc8 gb8  g8   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd8 g8   gb8  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa9 gb9  t9   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb9 g9   tb9  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc9 gb9  g9   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd9 g9   gb9  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa10 gb10  t10   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb10 g10   tb10  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc10 gb10  g10   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd10 g10   gb10  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa11 gb11  t11   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb11 g11   tb11  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc11 gb11  g11   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd11 g11   gb11  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa12 gb12  t12   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb12 g12   tb12  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc12 gb12  g12   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd12 g12   gb12  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa13 gb13  t13   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb13 g13   tb13  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc13 gb13  g13   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd13 g13   gb13  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa14 gb14  t14   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb14 g14   tb14  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc14 gb14  g14   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd14 g14   gb14  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLa15 gb15  t15   vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLb15 g15   tb15  vss vss sg13_hv_nmos w=1.0u l=0.45u as=0.600p ad=0.600p ps=3.20u pd=3.20u
XLc15 gb15  g15   vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u
XLd15 g15   gb15  vcc vcc sg13_hv_pmos w=0.3u l=1.0u as=0.180p ad=0.180p ps=1.80u pd=1.80u

* ----------------------------------------------------------------------------
* thermometer decoder
* ----------------------------------------------------------------------------
* Segment k is on while the code r3..r0 is at least k.
XMib0n nb0    r0     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMib0p nb0    r0     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMbb0n b0     nb0    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMbb0p b0     nb0    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMib1n nb1    r1     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMib1p nb1    r1     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMbb1n b1     nb1    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMbb1p b1     nb1    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMib2n nb2    r2     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMib2p nb2    r2     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMbb2n b2     nb2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMbb2p b2     nb2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMib3n nb3    r3     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMib3p nb3    r3     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMbb3n b3     nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMbb3p b3     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* two low bits
XMu1na u1     nb1    u1x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1nb u1x nb0    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1pa u1     nb1    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1pb u1     nb0    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu1n nu1    u1     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnu1p nu1    u1     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu3na u3     nb1    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMu3nb u3     nb0    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMu3pa u3x nb1    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMu3pb u3     nb0    u3x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMnu3n nu3    u3     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnu3p nu3    u3     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* three low bits
XMv1na v1     nb2    v1x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1nb v1x nu1    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1pa v1     nb2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1pb v1     nu1    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv5na v5     nb2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv5nb v5     nu1    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv5pa v5x nb2    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv5pb v5     nu1    v5x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv2na v2     nb2    v2x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2nb v2x nb1    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2pa v2     nb2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2pb v2     nb1    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv6na v6     nb2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv6nb v6     nb1    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv6pa v6x nb2    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv6pb v6     nb1    v6x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv3na v3     nb2    v3x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3nb v3x nu3    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3pa v3     nb2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3pb v3     nu3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv7na v7     nb2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv7nb v7     nu3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv7pa v7x nb2    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv7pb v7     nu3    v7x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMnv1n nv1    v1     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv1p nv1    v1     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv2n nv2    v2     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv2p nv2    v2     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv3n nv3    v3     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv3p nv3    v3     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv5n nv5    v5     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv5p nv5    v5     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv6n nv6    v6     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv6p nv6    v6     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv7n nv7    v7     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv7p nv7    v7     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* four bits
XMt1na t1     nb3    t1x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1nb t1x nv1    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1pa t1     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1pb t1     nv1    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2na t2     nb3    t2x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2nb t2x nv2    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2pa t2     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2pb t2     nv2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3na t3     nb3    t3x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3nb t3x nv3    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3pa t3     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3pb t3     nv3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4na t4     nb3    t4x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4nb t4x nb2    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4pa t4     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4pb t4     nb2    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5na t5     nb3    t5x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5nb t5x nv5    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5pa t5     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5pb t5     nv5    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6na t6     nb3    t6x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6nb t6x nv6    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6pa t6     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6pb t6     nv6    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7na t7     nb3    t7x vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7nb t7x nv7    vss  vss sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7pa t7     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7pb t7     nv7    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt8n t8     nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt8p t8     nb3    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt9na t9     nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt9nb t9     nv1    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt9pa t9x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt9pb t9     nv1    t9x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt10na t10    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt10nb t10    nv2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt10pa t10x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt10pb t10    nv2    t10x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt11na t11    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt11nb t11    nv3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt11pa t11x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt11pb t11    nv3    t11x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt12na t12    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt12nb t12    nb2    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt12pa t12x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt12pb t12    nb2    t12x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt13na t13    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt13nb t13    nv5    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt13pa t13x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt13pb t13    nv5    t13x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt14na t14    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt14nb t14    nv6    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt14pa t14x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt14pb t14    nv6    t14x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt15na t15    nb3    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt15nb t15    nv7    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt15pa t15x nb3    vdd  vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt15pb t15    nv7    t15x vdd sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMtb1n tb1    t1     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb1p tb1    t1     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb2n tb2    t2     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb2p tb2    t2     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb3n tb3    t3     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb3p tb3    t3     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb4n tb4    t4     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb4p tb4    t4     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb5n tb5    t5     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb5p tb5    t5     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb6n tb6    t6     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb6p tb6    t6     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb7n tb7    t7     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb7p tb7    t7     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb8n tb8    t8     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb8p tb8    t8     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb9n tb9    t9     vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb9p tb9    t9     vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb10n tb10   t10    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb10p tb10   t10    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb11n tb11   t11    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb11p tb11   t11    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb12n tb12   t12    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb12p tb12   t12    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb13n tb13   t13    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb13p tb13   t13    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb14n tb14   t14    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb14p tb14   t14    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb15n tb15   t15    vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb15p tb15   t15    vdd vdd sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends rx_term

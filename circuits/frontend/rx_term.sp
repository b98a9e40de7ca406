* ============================================================================
* rx_term.sp   trimmed 100 ohm rsil termination
* ============================================================================
.subckt rx_term padp padn r0 r1 r2 r3 vcc vdd vss

* ----------------------------------------------------------------------------
* main arms and centre tap
* ----------------------------------------------------------------------------
* Each arm is rsil in series with rhigh, whose temperature coefficients
* nearly cancel, so the trim covers process and little else (106 ohm
* differential untrimmed at fast, 153 ohm at slow).
XRmp  padp   mp   vss rsil  w=1.5u l=5.35u ; +3100 ppm/K half of the arm
XRhpa mp     hp   vss rhigh w=50u  l=0.5u  ; -2300 ppm/K half, wide for a low head resistance
XRhpb hp     ctap vss rhigh w=50u  l=0.5u  ; a pair at l = 0.5 um keeps the corner spread and halves the mismatch
XRmn  padn   mn   vss rsil  w=1.5u l=5.35u
XRhna mn     hn   vss rhigh w=50u  l=0.5u
XRhnb hn     ctap vss rhigh w=50u  l=0.5u
XCct ctap   vss  cap_cmim w=26.0u l=26.0u ; 1 pF, common-mode AC ground
Cwp  padp   vss  3.0f ; estimated wire load
Cwn  padn   vss  3.0f ; estimated wire load

* ----------------------------------------------------------------------------
* trim segments
* ----------------------------------------------------------------------------
* Each segment is an rppd pair with a transmission gate at the midpoint, where
* the pad common mode (0.37 to 1.49 V) sits. The hv nmos conducts at a low
* common mode and the lv pmos at a high one. The pmos sits in a well on the
* centre tap and its gate rails follow the tap, so that it stays within 1.32 V
* of every terminal at the top signal level. Segments 1 and 2 are half weight
* for fine steps at fast, where the trim crosses near code 1.
XRs1p padp  s1p vss rppd w=0.5u l=0.5u ; half weight, twice the unit rppd
XRs1n padn  s1n vss rppd w=0.5u l=0.5u
XMs1n s1p  g1  s1n vss sg13_hv_nmos w=0.7u l=0.45u as=0.420p ad=0.420p ps=2.60u pd=2.60u ; half of the unit switch
XMs1p s1p  pg1 s1n ctap sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPa1  pg1  g1  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb1  pg1  g1  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs2p padp  s2p vss rppd w=0.5u l=0.5u
XRs2n padn  s2n vss rppd w=0.5u l=0.5u
XMs2n s2p  g2  s2n vss sg13_hv_nmos w=0.7u l=0.45u as=0.420p ad=0.420p ps=2.60u pd=2.60u
XMs2p s2p  pg2 s2n ctap sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XPa2  pg2  g2  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb2  pg2  g2  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs3p padp  s3p vss rppd w=1u l=0.5u ; 160 ohm, small beside the switch
XRs3n padn  s3n vss rppd w=1u l=0.5u
XMs3n s3p  g3  s3n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u ; carries a low common mode, 93 ohm at code 15 at slow with the far end at 0.6 V
XMs3p s3p  pg3 s3n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u ; carries a high common mode, where its gate drive rises with the tap
XPa3  pg3  g3  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb3  pg3  g3  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs4p padp  s4p vss rppd w=1u l=0.5u
XRs4n padn  s4n vss rppd w=1u l=0.5u
XMs4n s4p  g4  s4n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs4p s4p  pg4 s4n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa4  pg4  g4  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb4  pg4  g4  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs5p padp  s5p vss rppd w=1u l=0.5u
XRs5n padn  s5n vss rppd w=1u l=0.5u
XMs5n s5p  g5  s5n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs5p s5p  pg5 s5n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa5  pg5  g5  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb5  pg5  g5  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs6p padp  s6p vss rppd w=1u l=0.5u
XRs6n padn  s6n vss rppd w=1u l=0.5u
XMs6n s6p  g6  s6n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs6p s6p  pg6 s6n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa6  pg6  g6  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb6  pg6  g6  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs7p padp  s7p vss rppd w=1u l=0.5u
XRs7n padn  s7n vss rppd w=1u l=0.5u
XMs7n s7p  g7  s7n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs7p s7p  pg7 s7n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa7  pg7  g7  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb7  pg7  g7  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs8p padp  s8p vss rppd w=1u l=0.5u
XRs8n padn  s8n vss rppd w=1u l=0.5u
XMs8n s8p  g8  s8n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs8p s8p  pg8 s8n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa8  pg8  g8  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb8  pg8  g8  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs9p padp  s9p vss rppd w=1u l=0.5u
XRs9n padn  s9n vss rppd w=1u l=0.5u
XMs9n s9p  g9  s9n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs9p s9p  pg9 s9n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa9  pg9  g9  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb9  pg9  g9  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs10p padp  s10p vss rppd w=1u l=0.5u
XRs10n padn  s10n vss rppd w=1u l=0.5u
XMs10n s10p  g10  s10n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs10p s10p  pg10 s10n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa10  pg10  g10  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb10  pg10  g10  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs11p padp  s11p vss rppd w=1u l=0.5u
XRs11n padn  s11n vss rppd w=1u l=0.5u
XMs11n s11p  g11  s11n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs11p s11p  pg11 s11n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa11  pg11  g11  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb11  pg11  g11  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs12p padp  s12p vss rppd w=1u l=0.5u
XRs12n padn  s12n vss rppd w=1u l=0.5u
XMs12n s12p  g12  s12n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs12p s12p  pg12 s12n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa12  pg12  g12  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb12  pg12  g12  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs13p padp  s13p vss rppd w=1u l=0.5u
XRs13n padn  s13n vss rppd w=1u l=0.5u
XMs13n s13p  g13  s13n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs13p s13p  pg13 s13n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa13  pg13  g13  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb13  pg13  g13  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs14p padp  s14p vss rppd w=1u l=0.5u
XRs14n padn  s14n vss rppd w=1u l=0.5u
XMs14n s14p  g14  s14n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs14p s14p  pg14 s14n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa14  pg14  g14  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb14  pg14  g14  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XRs15p padp  s15p vss rppd w=1u l=0.5u
XRs15n padn  s15n vss rppd w=1u l=0.5u
XMs15n s15p  g15  s15n vss sg13_hv_nmos w=1.35u l=0.45u as=0.810p ad=0.810p ps=3.90u pd=3.90u
XMs15p s15p  pg15 s15n ctap sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XPa15  pg15  g15  pon  vss sg13_hv_nmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u
XPb15  pg15  g15  poff vcc sg13_hv_pmos w=0.5u l=0.45u as=0.300p ad=0.300p ps=2.20u pd=2.20u

* ----------------------------------------------------------------------------
* pmos gate rails
* ----------------------------------------------------------------------------
* The on rail is a quarter of the tap and the off rail lies 0.4 of the way
* from the tap to vcc. A switch terminal then sits at most 1.3 V from the
* gate at a 1.5 V far end with the signal at its top level. Both dividers are
* compensated, because with their capacitors to ground alone the on rail
* lags a fast step of the pad common mode and a switch sees 1.33 V.
XRf1 ctap   poff vss rhigh w=0.5u l=54u ; poff = tap + 0.4 (vcc - tap), 160 kohm over 240 kohm
XRf2 poff   vcc  vss rhigh w=0.5u l=81u
XRo1 ctap   pon  vss rhigh w=0.5u l=101u ; pon = tap/4, 300 kohm over 100 kohm
XRo2 pon    vss  vss rhigh w=0.5u l=34u
XCrh poff   vss  cap_cmim w=10u   l=10u
XCrl pon    vss  cap_cmim w=10u   l=10u
XCfh ctap   poff cap_cmim w=12.9u l=12.9u ; about 1.5 Crh, so poff keeps its ratio through a fast common-mode step
XCfl ctap   pon  cap_cmim w=5.7u  l=5.7u  ; Crl/3, with the segment gates pon leads the tap rather than lags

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
* Segment k is on while the Gray code r3..r0 counts at least k. A reflected
* code counts down in its upper half, so each bit is ORed into the terms of
* its lower half and ANDed with their inverse in its upper half. Every gate
* then has one input that a single-line change can move, so one code step
* switches exactly one segment and no gate glitches.

* code lines
XMnr0n   nr0    r0     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnr0p   nr0    r0     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnr1n   nr1    r1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnr1p   nr1    r1     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnr2n   nr2    r2     vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u ; drives eight gates
XMnr2p   nr2    r2     vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMnr3n   nr3    r3     vss    vss  sg13_lv_nmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u ; drives fifteen gates
XMnr3p   nr3    r3     vdd    vdd  sg13_lv_pmos w=4u   l=0.13u as=1.360p ad=1.360p ps=8.68u pd=8.68u
XMb1n    b1     nr1    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMb1p    b1     nr1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMb2n    b2     nr2    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMb2p    b2     nr2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* two low bits
XMu1na   u1     nr1    u1x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1nb   u1x    nr0    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1pa   u1     nr1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu1pb   u1     nr0    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu1n   nu1    u1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnu1p   nu1    u1     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu3na  nu3    b1     nu3x   vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu3nb  nu3x   nr0    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu3pa  nu3    b1     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnu3pb  nu3    nr0    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMu3n    u3     nu3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMu3p    u3     nu3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* three low bits
XMv1na   v1     nr2    v1x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1nb   v1x    nu1    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1pa   v1     nr2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv1pb   v1     nu1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2na   v2     nr2    v2x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2nb   v2x    nr1    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2pa   v2     nr2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv2pb   v2     nr1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3na   v3     nr2    v3x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3nb   v3x    nu3    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3pa   v3     nr2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv3pb   v3     nu3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMv7na   v7     nr2    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv7nb   v7     u1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv7pa   v7x    nr2    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv7pb   v7     u1     v7x    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv6na   v6     nr2    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv6nb   v6     b1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv6pa   v6x    nr2    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv6pb   v6     b1     v6x    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv5na   v5     nr2    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv5nb   v5     u3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMv5pa   v5x    nr2    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMv5pb   v5     u3     v5x    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMnv1n   nv1    v1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv1p   nv1    v1     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv2n   nv2    v2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv2p   nv2    v2     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv3n   nv3    v3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv3p   nv3    v3     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv5n   nv5    v5     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv5p   nv5    v5     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv6n   nv6    v6     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv6p   nv6    v6     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMnv7n   nv7    v7     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMnv7p   nv7    v7     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

* four bits
XMt1na   t1     nr3    t1x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1nb   t1x    nv1    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1pa   t1     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt1pb   t1     nv1    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2na   t2     nr3    t2x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2nb   t2x    nv2    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2pa   t2     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt2pb   t2     nv2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3na   t3     nr3    t3x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3nb   t3x    nv3    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3pa   t3     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt3pb   t3     nv3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4na   t4     nr3    t4x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4nb   t4x    nr2    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4pa   t4     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt4pb   t4     nr2    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5na   t5     nr3    t5x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5nb   t5x    nv5    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5pa   t5     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt5pb   t5     nv5    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6na   t6     nr3    t6x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6nb   t6x    nv6    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6pa   t6     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt6pb   t6     nv6    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7na   t7     nr3    t7x    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7nb   t7x    nv7    vss    vss  sg13_lv_nmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7pa   t7     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt7pb   t7     nv7    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt8n    t8     nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt8p    t8     nr3    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMt9na   t9     nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt9nb   t9     v7     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt9pa   t9x    nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt9pb   t9     v7     t9x    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt10na  t10    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt10nb  t10    v6     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt10pa  t10x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt10pb  t10    v6     t10x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt11na  t11    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt11nb  t11    v5     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt11pa  t11x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt11pb  t11    v5     t11x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt12na  t12    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt12nb  t12    b2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt12pa  t12x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt12pb  t12    b2     t12x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt13na  t13    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt13nb  t13    v3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt13pa  t13x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt13pb  t13    v3     t13x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt14na  t14    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt14nb  t14    v2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt14pa  t14x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt14pb  t14    v2     t14x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt15na  t15    nr3    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt15nb  t15    v1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMt15pa  t15x   nr3    vdd    vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMt15pb  t15    v1     t15x   vdd  sg13_lv_pmos w=2u   l=0.13u as=0.680p ad=0.680p ps=4.68u pd=4.68u
XMtb1n   tb1    t1     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb1p   tb1    t1     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb2n   tb2    t2     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb2p   tb2    t2     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb3n   tb3    t3     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb3p   tb3    t3     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb4n   tb4    t4     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb4p   tb4    t4     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb5n   tb5    t5     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb5p   tb5    t5     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb6n   tb6    t6     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb6p   tb6    t6     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb7n   tb7    t7     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb7p   tb7    t7     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb8n   tb8    t8     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb8p   tb8    t8     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb9n   tb9    t9     vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb9p   tb9    t9     vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb10n  tb10   t10    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb10p  tb10   t10    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb11n  tb11   t11    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb11p  tb11   t11    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb12n  tb12   t12    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb12p  tb12   t12    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb13n  tb13   t13    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb13p  tb13   t13    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb14n  tb14   t14    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb14p  tb14   t14    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u
XMtb15n  tb15   t15    vss    vss  sg13_lv_nmos w=0.5u l=0.13u as=0.170p ad=0.170p ps=1.68u pd=1.68u
XMtb15p  tb15   t15    vdd    vdd  sg13_lv_pmos w=1u   l=0.13u as=0.340p ad=0.340p ps=2.68u pd=2.68u

.ends rx_term

* ============================================================================
* slicer_preamp.sp   slicer preamp as the CTLE's load
* ============================================================================
* The operating point of the front end with whole slicers as its loads failed
* every stepping method, so the decks load the CTLE with the preamp alone. It
* must stay equal to the preamp of circuits/slicer/slicer.sp.

.subckt slicer_preamp inp inn prp prn ibias vcc vss
XQp1    prn    inp    pep    vss  npn13G2 Nx=2
XQp2    prp    inn    pen    vss  npn13G2 Nx=2
XRe     pep    pen    vss  rppd w=2u l=7.66u
XRlp    vcc    prp    vss  rppd w=4u l=4.44u
XRln    vcc    prn    vss  rppd w=4u l=4.44u
Cwpp    prp    vss    5f
Cwpn    prn    vss    5f
XRsp    pep    ptp    vss  rppd w=2u l=4.28u
XRsn    pen    ptn    vss  rppd w=2u l=4.28u
XMtp    ptp    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u
XMtn    ptn    ibias  vss    vss  sg13_lv_nmos w=4u l=0.5u m=6 ad=1.16p as=1.16p pd=8.58u ps=8.58u
.ends slicer_preamp

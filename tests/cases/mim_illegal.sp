* ============================================================================
* mim_illegal.sp   cap_cmim sizes outside the MIM rules
* ============================================================================
.subckt mim_illegal a b vss
XCnarrow a  b    cap_cmim w=0.8u  l=0.8u       ; MIM.a and MIM.f
XCsquare a  b    cap_cmim w=1.14u l=1.14u      ; 1.2996 um2, MIM.f only
XChuge   a  vss  cap_cmim w=89u   l=89u        ; 7921 um2, MIM.g
.ends mim_illegal

* ============================================================================
* mim_legal.sp   cap_cmim sizes inside the MIM rules
* ============================================================================
.subckt mim_legal a b vss
XCsmall  a  b    cap_cmim w=1.15u l=1.14u      ; 1.311 um2, just above MIM.f
XClarge  a  vss  cap_cmim w=75u   l=75u       ; 5625 um2, exactly at MIM.g
XCsplit  a  vss
+        cap_cmim w = 63u l = 63u m=2
.ends mim_legal

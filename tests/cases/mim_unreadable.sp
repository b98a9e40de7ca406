* ============================================================================
* mim_unreadable.sp   cap_cmim whose size is an expression
* ============================================================================
.subckt mim_unreadable a b
XCexpr   a  b    cap_cmim w={width} l=2u
.ends mim_unreadable

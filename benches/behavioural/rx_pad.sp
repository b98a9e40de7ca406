* ============================================================================
* rx_pad.sp   behavioural pad stand-in, 150 fF
* ============================================================================
.subckt rx_pad pad vcc vss
cpad  pad  vss  150f
.ends rx_pad

* ============================================================================
* rx_pad.sp   receiver pad with ESD diodes
* ============================================================================
.subckt rx_pad pad vcc vss

* ----------------------------------------------------------------------------
* ESD clamps
* ----------------------------------------------------------------------------
XDup vcc pad vss diodevdd_2kv ; kit 2 kV diode to vcc, 23 fF at 0.9 V
XDdn vcc pad vss diodevss_2kv ; kit 2 kV diode to vss, 23 fF at 0.9 V

* ----------------------------------------------------------------------------
* pad metal
* ----------------------------------------------------------------------------
* The kit bondpad model is empty, so the pad plate is a MIM of the same
* capacitance to the substrate. It brings the pad to 150 fF at tt.
XCpad pad vss cap_cmim w=8.25u l=8.25u ; 104 fF pad plate

.ends rx_pad

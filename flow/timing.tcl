# ============================================================================
# timing.tcl   Setup slack of the synthesised rx_core in OpenSTA
# ============================================================================

read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design rx_core

# ----------------------------------------------------------------------------
# Constraints
# ----------------------------------------------------------------------------
# The deserialiser launches msb, lsb and mon 2.17 to 2.38 ns after the
# capturing edge. The register bus is taken as launched on the word clock.
create_clock -name wordclk -period 4.0 [get_ports wordclk]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

set deserialiser [get_ports {msb[*] lsb[*] mon[*]}]
set_input_delay -clock wordclk -max 2.38 $deserialiser
set_input_delay -clock wordclk -min 2.17 $deserialiser
set_input_delay -clock wordclk 0.0 [get_ports {addr[*] wdata[*] we}]
set_output_delay -clock wordclk 0.0 [all_outputs]

# The reset net reaches about 1,500 flops unbuffered until placement builds
# its tree, so recovery and removal are left to the flow.
set sta_recovery_removal_checks_enabled 0

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

report_checks -path_delay max -group_path_count 1 -digits 3
set endpoints [llength [sta::endpoints]]
set slack [sta::worst_slack_cmd max]
if {$endpoints == 0 || ![string is double -strict $slack] || $slack > 1e3} {
    puts stderr "timing.tcl: no timed endpoint"
    exit 1
}
puts [format "timing_endpoints = %d" $endpoints]
puts [format "worst_setup_slack_ns = %.3f" [expr {$slack * 1e9}]]

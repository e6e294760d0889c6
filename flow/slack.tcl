read_liberty $::env(LIB)
read_verilog $::env(NETLIST)
link_design channel_logic
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# internal times are in seconds
puts "setup_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts "hold_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"

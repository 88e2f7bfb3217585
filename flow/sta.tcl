# ============================================================================
# sta.tcl: routed decimator at one Liberty corner
# ============================================================================
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design  sinc3_decimator

read_spef $::env(STA_SPEF)
read_sdc  $::env(STA_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# checks
# ----------------------------------------------------------------------------
report_parasitic_annotation -report_unannotated
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "setup_slack = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack = [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "sta_complete"

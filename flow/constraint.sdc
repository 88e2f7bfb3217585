# ============================================================================
# constraint.sdc: 2.5 MHz bit clock of the decimator
# ============================================================================
current_design sinc3_decimator

set clk_name    clk
set clk_period  400.0
set clk_io_pct  0.2

create_clock -name $clk_name -period $clk_period [get_ports clk]

# ----------------------------------------------------------------------------
# ports
# ----------------------------------------------------------------------------
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_inputs -no_clocks]
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock $clk_name [all_outputs]

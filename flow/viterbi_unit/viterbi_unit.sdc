# ==============================================================================
# viterbi_unit.sdc    decoder unit constraints, in ps and fF
# ==============================================================================

set period 2000

create_clock -name clk -period $period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
# The top's registers reach the inputs within 30% of the period and take the
# outputs through the merge within half of it. A minimum delay of 0 makes the
# unit fix input hold against its own tree, so its view asks for little hold
# time at the pins.
set inputs [all_inputs -no_clocks]

set_input_delay  -clock clk -max [expr {0.3 * $period}] $inputs
set_input_delay  -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 2 [all_outputs]

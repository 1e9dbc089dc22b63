# ==============================================================================
# lane_logic.sdc    lane logic constraints, in ps and fF
# ==============================================================================

set fast_period  1000
set logic_period 2000

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
create_clock -name clk1 -period $fast_period [get_ports clk1]

# clk_logic is created on the buffer after the divider register, because the
# tree builder fails on a clock created at the register's own output.
create_generated_clock -name clk_logic -source [get_ports clk1] -divide_by 2 \
    [get_pins divided_buffer/Y]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set fast_inputs  [get_ports {word16[*] rst_n}]
set logic_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set outputs      [lsearch -all -inline -not [all_outputs] [get_ports clk_logic]]

set_input_delay  -clock clk1      -max [expr {0.2 * $fast_period}]  $fast_inputs
set_input_delay  -clock clk1      -min 0                            $fast_inputs
set_input_delay  -clock clk_logic -max [expr {0.2 * $logic_period}] $logic_inputs
set_input_delay  -clock clk_logic -min 0                            $logic_inputs
set_output_delay -clock clk_logic -max [expr {0.2 * $logic_period}] $outputs
set_output_delay -clock clk_logic -min 0                            $outputs
set_load 2 [all_outputs]

# The units' views carry no transition limit of their own.
set_max_transition 320 [current_design]

# ------------------------------------------------------------------------------
# APB reads
# ------------------------------------------------------------------------------
# The master holds psel and paddr from the setup phase through the access
# phase and samples prdata at the end of it, two cycles after they change.
set_multicycle_path -setup 2 -from [get_ports {psel paddr[*]}] -to [get_ports {prdata[*]}]
set_multicycle_path -hold  1 -from [get_ports {psel paddr[*]}] -to [get_ports {prdata[*]}]

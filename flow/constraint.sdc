# ==============================================================================
# constraint.sdc   Timing constraints for trim_ctrl
# ==============================================================================

current_design trim_ctrl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

# ------------------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ------------------------------------------------------------------------------
# Tester ports
# ------------------------------------------------------------------------------

# Port delays count from the mean clock arrival at the registers once the
# tree is built, so they must follow the loads above
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# The tester launches every input from clk. That includes start and cmp, which
# pass synchronisers, and rst_n, test_en and pd, which are also timed for
# recovery and removal at the asynchronous pins.
set tester_delay [expr {0.2 * $clk_period}]
set inputs       [all_inputs -no_clocks]

set_input_delay  {*}$outside -max $tester_delay $inputs
set_input_delay  {*}$outside -min 0.0           $inputs
set_output_delay {*}$outside -max $tester_delay [all_outputs]
set_output_delay {*}$outside -min 0.0           [all_outputs]

# ------------------------------------------------------------------------------
# Fused bank code
# ------------------------------------------------------------------------------

# The fused code reaches bank through the multiplexer alone. Its path is held
# to 5 ns of logic on top of the port delays at either end, well inside the
# period that the tester delays alone would allow.
set mux_budget 5.0
set_max_delay [expr {2 * $tester_delay + $mux_budget}] \
    -from [get_ports {bank_code[*]}] -to [get_ports {bank[*]}]

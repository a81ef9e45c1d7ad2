# =============================================================================
# constraint.sdc    Timing constraints of the trim logic
# =============================================================================

current_design maulband_trim

set clk_period      50.0
set input_max_share  0.4
set input_min_share  0.1
set output_max_share 0.4

# -----------------------------------------------------------------------------
# Clock
# -----------------------------------------------------------------------------

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# -----------------------------------------------------------------------------
# Port environment
# -----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# -----------------------------------------------------------------------------
# Port budgets
# -----------------------------------------------------------------------------

set inputs [all_inputs -no_clocks]

# cmp, start and test are asynchronous but enter two-stage synchronisers, and
# rst_n is released by the tester. They keep the same budget as the
# synchronous inputs instead of a false path, so their wiring stays bounded.
set_input_delay  -clock clk -max [expr {$input_max_share * $clk_period}] $inputs
set_input_delay  -clock clk -min [expr {$input_min_share * $clk_period}] $inputs

set_output_delay -clock clk -max [expr {$output_max_share * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# -----------------------------------------------------------------------------
# Derates
# -----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay

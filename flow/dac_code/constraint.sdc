# ============================================================================
# flow/dac_code/constraint.sdc : bus clock, port budgets and derates
# ============================================================================

current_design droq_dac_code

set period 20.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set inputs  [get_ports {rst_n load data[*]}]
set outputs [get_ports {code2 code1 code0}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 $outputs

# rst_n is released by the bus reset synchroniser, so it is timed as data
set_input_delay  -max [expr {0.4 * $period}] -clock clk $inputs
set_input_delay  -min 0.0                    -clock clk $inputs
set_output_delay -max [expr {0.2 * $period}] -clock clk $outputs
set_output_delay -min 0.0                    -clock clk $outputs

# ----------------------------------------------------------------------------
# Derates
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

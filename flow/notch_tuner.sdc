# ==============================================================================
# notch_tuner.sdc  Timing constraints of the notch tuner
# ==============================================================================

current_design notch_tuner

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 62.5
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs  [get_ports {rst_n enable bit_in code_start[*]}]
set outputs [get_ports {code[*] settled dither_en}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The analog top shares the clock port, so budgets count from the edge at the
# port and the tree's latency stays on the capture side.
set_input_delay  -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay  -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs

# dither is retimed by a kit flop on the falling edge inside the analog top
set_output_delay -clock clk -clock_fall -max 1.0 [get_ports dither]
set_output_delay -clock clk -clock_fall -min 0   [get_ports dither]

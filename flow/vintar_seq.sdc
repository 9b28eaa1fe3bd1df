# VINTAR sequencer constraints

current_design vintar_seq

# bench clock, 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the 1.2 V domain
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_max_fanout 8 [current_design]

# The inputs come from registers of the controller, 30 % of the period away, and the
# outputs feed its registers and the level shifters.
set data_inputs [all_inputs -no_clocks]
set_input_delay -max [expr {0.3 * $clk_period}] -clock clk $data_inputs
set_input_delay -min 0.3 -clock clk $data_inputs
set_output_delay -max [expr {0.3 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

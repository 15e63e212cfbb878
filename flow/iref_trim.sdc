current_design iref_trim

# CLOCK
set clk_period 5000
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# INPUTS
# The tester changes its pins within the first fifth of the cycle. decision follows the comparator,
# whose latch closes on the falling edge, so it may settle until 0.6 of the cycle. No minimum delay
# is granted, so every input meets hold on its own path.
set tester_inputs [delete_from_list [all_inputs] [get_ports {clk decision}]]
set_input_delay -max [expr 0.2 * $clk_period] -clock clk $tester_inputs
set_input_delay -max [expr 0.6 * $clk_period] -clock clk [get_ports decision]
set_input_delay -min 0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# OUTPUTS
# Code, round, steer, reset and latch drive kit inverters at the analog switches; done and the
# code readout go to pads.
set_output_delay -max [expr 0.2 * $clk_period] -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.05 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

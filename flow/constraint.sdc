# Test-mode decoder, with a 50 MHz tester strobe on test_clk
current_design ferrule_testmode

create_clock -name test_clk -period 20.0 [get_ports test_clk]
set_clock_uncertainty -setup 0.25 [get_clocks test_clk]
set_clock_uncertainty -hold 0.05 [get_clocks test_clk]

# Tester pins
set tester_inputs [get_ports {test_data test_load}]
set_input_delay -clock test_clk -max 4.0 $tester_inputs
set_input_delay -clock test_clk -min 1.0 $tester_inputs
set_output_delay -clock test_clk -max 4.0 [all_outputs]
set_output_delay -clock test_clk -min 0.0 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# rst_n is asynchronous to test_clk. We bound its delay to the registers
# instead of timing its release against a clock edge, and drop the removal check.
set_input_delay -clock test_clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# 5% on-chip variation, at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05

current_design cal_ctrl

# CLOCK
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# PORTS
set data_inputs [get_ports {bias_ok cmp_low late timeout pulse_done}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -clock clk -max [expr {0.2 * $clk_period}] $data_inputs
set_input_delay -clock clk -min [expr {0.05 * $clk_period}] $data_inputs
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# RESET
# en is asynchronous. Its paths into the reset synchroniser keep a bound but no hold
# check, and the synchroniser times the release for the rest of the logic.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay -ignore_clock_latency -from [get_ports en] [expr {0.2 * $clk_period}]
set_false_path -hold -from [get_ports en]

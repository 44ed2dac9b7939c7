current_design pump_ctrl

create_clock -name clk -period 1000 [get_ports clk]
set_input_transition 1 [get_ports clk]

# cmp settles within 300 ns of the falling edge that ends a passed period
set_input_delay -clock clk -clock_fall -max 300 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp]
set_input_transition 1 [get_ports {cmp en over bias_ok}]

# en, over and bias_ok are asynchronous and each passes a two-flop synchroniser
set_false_path -from [get_ports {en over bias_ok}]

set_output_delay -clock clk 0 [get_ports {byp ready}]
set_load 0.02 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

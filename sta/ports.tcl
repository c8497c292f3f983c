create_clock -name clk -period $period [get_ports clk]
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay $io_delay -clock clk $inputs
set_output_delay $io_delay -clock clk [all_outputs]
set_input_transition $input_slew [all_inputs]
set_load $output_load [all_outputs]

create_clock -name clk -period 10.0 [get_ports clk]
set_input_delay 2.0 -clock clk [get_ports {scan_enable scan_in d[*]}]
set_output_delay 2.0 -clock clk [get_ports scan_out]

create_clock -name clk -period 10 [get_ports CLK]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_input_delay -clock clk 0 [get_ports D]

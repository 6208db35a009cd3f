create_clock -name clk -period $::env(FLOW_TEST_PERIOD) [get_ports CLK]
set_timing_derate -early $::env(FLOW_TEST_EARLY)
set_timing_derate -late $::env(FLOW_TEST_LATE)
set_input_delay -clock clk 0 [get_ports D]
set_output_delay -clock clk 0 [get_ports Q]

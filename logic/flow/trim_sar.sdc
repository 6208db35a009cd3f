current_design trim_sar

# CLOCK
# The platform reads the synthesis period from this line by name.
set clk_period 100
create_clock -name clk -period $clk_period [get_ports CLK]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
# Every input other than CLK, DECISION and RST_N comes from the tester.
set decision [get_ports DECISION]
set reset [get_ports RST_N]
set tester_inputs {}
foreach port [all_inputs -no_clocks] {
    if {[get_name $port] ni {DECISION RST_N}} {
        lappend tester_inputs $port
    }
}

set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# DECISION
# The SR latch only changes after STROBE rises and is sampled two edges later, so a
# one-cycle check with half a period of comparator delay is conservative.
set_input_delay -clock clk -max [expr {$clk_period * 0.5}] $decision
set_input_delay -clock clk -min 0 $decision

# TESTER PINS AND RESET
# OVERRIDE_EN and the release of RST_N are asynchronous and enter two-flop synchronisers,
# and OVERRIDE_CODE is held while the override is on. Only a bound on the wiring is kept.
set_input_delay -clock clk -max [expr {$clk_period * 0.5}] [concat $tester_inputs $reset]
set_input_delay -clock clk -min 0 [concat $tester_inputs $reset]
set_false_path -hold -from [concat $tester_inputs $reset]

# OUTPUTS
# TRIM_CODE and ROUND have four cycles to settle the DAC before STROBE, and STROBE only
# drives the comparator's own buffer, so a fifth of the period is left outside.
set_output_delay -clock clk -max [expr {$clk_period * 0.2}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

current_design gd_trim_ctrl

# clock
# The platform takes ABC's target period from this line: keep the name clk_period.
set clk_period 100.0
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]
set_clock_transition 0.2 [get_clocks CLK]

# pins from the tester, the reset source and the down shifter of FLAG_SRC
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_input_delay -clock CLK -max [expr {0.2 * $clk_period}] $inputs
set_input_delay -clock CLK -min 0.2 $inputs

# codes to the up shifters, DONE and TRIM_FAIL to the test logic
set outputs [all_outputs]
set_load 0.010 $outputs
set_output_delay -clock CLK -max [expr {0.2 * $clk_period}] $outputs
set_output_delay -clock CLK -min 0.0 $outputs

set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

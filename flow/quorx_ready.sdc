current_design quorx_ready

# CLOCK
# 30 ns (33.3 MHz) is above the fastest CLK at any trim code: code 0 gives up to 31 MHz over the corners.
set clk_period 30.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ELECTRICAL
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# READY
# The always-on domain registers READY on the same CLK, and half the period is left to its wiring and input logic.
set_output_delay -clock clk -max [expr {0.5 * $clk_period}] [get_ports ready]
set_output_delay -clock clk -min 0.0 [get_ports ready]

# EN
# EN comes from the power controller with no relation to CLK. Its release reaches the counter only
# through the two synchroniser flops, and every other flop keeps its cleared value until the second
# one rises, so the removal checks are cut. The recovery paths keep a bound of one period, so the
# release reaches every clear pin before the synchroniser can pass it on.
set_input_delay -clock clk 0.0 [get_ports en]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

current_design kunra_testreg

# the flow reads clk_period for synthesis
set clk_period 100.0
set inputs [list [get_ports tm_rst_n] [get_ports tm_din] [get_ports tm_upd]]
set mode_lines [get_ports {n_only n_only_b p_only p_only_b p_copy p_copy_b n_copy n_copy_b}]

# tm_clk at 10 MHz from the tester
create_clock -name tm_clk -period $clk_period [get_ports tm_clk]
set_clock_uncertainty -setup 0.2 [get_clocks tm_clk]
set_clock_uncertainty -hold 0.05 [get_clocks tm_clk]

# the tester moves tm_din, tm_upd and tm_rst_n on the falling clock edge, within 10 ns
set_input_delay -clock tm_clk -max [expr {$clk_period / 2 + 10.0}] $inputs
set_input_delay -clock tm_clk -min [expr {$clk_period / 2 - 10.0}] $inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $inputs [get_ports tm_clk]]

# tm_dout is sampled by the tester on the next falling edge
set_output_delay -clock tm_clk -max [expr {$clk_period / 2}] [get_ports tm_dout]
set_output_delay -clock tm_clk -min 0.0 [get_ports tm_dout]

# the level shifters take no clock, so the mode lines need only settle within the period
set_output_delay -clock tm_clk 0.0 $mode_lines
set_load 0.02 [get_ports tm_dout]
set_load 0.02 $mode_lines

# Liberty fanout limit and 5% derate
set_max_fanout 8 [current_design]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

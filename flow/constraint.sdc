# adc8 control logic constraints
# Read twice: by the flow before the clock tree, and by post_cts.tcl once it is built
# (::clock_tree_built = 1), when the port budgets move to the tree's mean arrival.
current_design adc_ctrl

# Port budgets against the mean clock arrival at the registers ('signoff help timing')
source /opt/signoff/sdc.tcl

# 4 MHz on clk; registers clock on both edges of the gated clock, so half-period paths are 125 ns
set clk_period 250.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports: the chip's buffers in, a level shifter or a block pin out
set inputs [get_ports {rst_n pd start d}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

set outside [at_mean_arrival clk]

# START comes from the chip's logic on the rising edge of the same clock
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] [get_ports start]
set_input_delay {*}$outside -min 0.0 [get_ports start]

# D comes from the comparator through the level shifter: P_LATCH rises on a falling edge (125 ns),
# its up shifter takes 15 ns, the comparator decides within 20 ns and the down shifter takes 10 ns,
# so D settles 170 ns after the rising edge. It can move soon after a rising edge at the earliest
# (P_LATCH falls there and resets the comparator): 1 ns is the least.
set_input_delay {*}$outside -max 170.0 [get_ports d]
set_input_delay {*}$outside -min 1.0 [get_ports d]

# Outputs feed level shifters (15 ns at most) and analog switches: 50 ns of the clock is theirs
set output_max [expr {0.2 * $clk_period}]
set_output_delay {*}$outside -max $output_max [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# RST_N and PD are asynchronous: they set the release synchroniser, close the clock gate and clamp
# the outputs. They keep a bound of 10 ns from the pin, without a hold check. The input delay only
# makes their paths clocked, so that the clock gate's enable is checked; the max delay replaces its
# setup check. Toward an output the timer takes the output's external delay off a max delay, so that
# bound is written as 10 ns plus it.
set async_inputs [get_ports {rst_n pd}]
set_input_delay 0.0 -clock clk $async_inputs
set async_bound 10.0
set_max_delay $async_bound -ignore_clock_latency -from $async_inputs
set_max_delay [expr {$async_bound + $output_max}] -ignore_clock_latency -from $async_inputs -to [all_outputs]
set_false_path -hold -from $async_inputs

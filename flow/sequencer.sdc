# Sequencer constraints, read by the flow at the slow and fast corners
current_design sequencer

set clk_period 1953.125
create_clock -name clk -period $clk_period [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# pd is asynchronous, but its fall opens the clock gate, whose latch must see a settled enable. It is
# timed as changing at most half a period after a rising edge of clk, which its source must meet,
# so the gate's enable and the reset release keep their checks. Its rise needs no timing.
set_input_delay -clock clk -max [expr 0.5 * $clk_period] [get_ports pd]
set_input_delay -clock clk -min 0 [get_ports pd]

# bias_ok comes from the bias generator with no relation to clk. It enters the two-flop
# synchroniser, and its reset release reaches count and ready only while sync[1] is low, when
# their next state equals their reset state. It keeps a bound of one period and no hold check.
set_input_delay -clock clk 0 [get_ports bias_ok]
set_max_delay $clk_period -ignore_clock_latency -from [get_ports bias_ok]
set_false_path -hold -from [get_ports bias_ok]

# Outputs. gclk is the gated clock, taken by the analog blocks, so it has a load but no output delay.
set_output_delay -clock clk -max [expr 0.5 * $clk_period] [get_ports {rst_int ready}]
set_output_delay -clock clk -min 0 [get_ports {rst_int ready}]

# gribuf_ctrl constraints without their clock, for tests/timing_test.sh

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port electrical
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
# level shifter input plus a short wire
set_load 0.01 [all_outputs]

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

# cmp comes from the comparator latch, clocked on the edge before it is sampled
# max: half a period for the level shifters and the StrongARM decision after cmp_clk rises
set_input_delay {*}$outside -max 25 [get_ports cmp]
# min: cmp_clk clock-to-output and the level shifter come before any change
set_input_delay {*}$outside -min 0.5 [get_ports cmp]

# The reset release is synchronised in two flops, so rst_n only needs to reach them within a
# period. A hold check means nothing for an asynchronous input, so it is cut.
# zero: rst_n has no relation to the clock
set_input_delay {*}$outside 0 [get_ports rst_n]
set_max_delay 50 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Outputs drive level shifters into switches, DAC and comparator, no flops
# max: switch edges must follow the clock within a fifth of a period
set_output_delay {*}$outside -max 40 [all_outputs]
# min: nothing downstream captures them, so any arrival after the edge is fine
set_output_delay {*}$outside -min 0 [all_outputs]

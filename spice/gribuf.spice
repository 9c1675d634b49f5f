* gribuf: the core with its sequencer and trim search, which runs in Icarus through d_cosim

.subckt gribuf vdd vddd vss ibias vref bus out clk rst_n sample ready code5 code4 code3 code2 code1 code0
xcore vdd vddd vss ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core

* Equal thresholds keep the inputs out of the unknown state, because a 0-x-1 clock edge is two rising edges to Icarus.
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] gribuf_to_logic
actl [clk_d rst_n_d cmp_d]
+ [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d] gribuf_logic
* The logic's input cell on the comparator's decision, as the flow places it
xcmppin cmp_pin cmp vddd vss sg13g2_buf_1

aout [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [rst sel rfsh trim cmp_clk half sample ready code5 code4 code3 code2 code1 code0] gribuf_to_analog
.ends gribuf

.model gribuf_to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
* An unknown output drives mid-rail, so that it shows in the drivers' supply current.
.model gribuf_to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n

gribuf_ctrl sequencer in d_cosim with Icarus

.include $ROOT/benches/timing.inc
vddd vddd 0 {vddd}

* clock, reset and comparator pattern
* rst_n falls after time zero, because Icarus misses a reset that is already low when it starts
* and would leave every output unknown until the first clock edge. cmp is high for a period around
* the comparisons of every other trim period, from the first.
vclk clk 0 pulse(0 {vddd} {clock_edge} 1n 1n {clock/2 - 1n} {clock})
vrst rst_n 0 pwl(0 {vddd} 2n {vddd} 3n 0 {release} 0 {release + 1n} {vddd})
vcmp cmp 0 pulse(0 {vddd} {sequencer_start + 2*period + compare_clock*clock - period/2} 1n 1n {period} {2*period})

* logic
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=100p t_fall=100p
.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* Equal thresholds keep the inputs out of the unknown state, because a 0-x-1 clock edge is two posedges to Icarus.
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_logic
actl [clk_d rst_n_d cmp_d]
+ [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d] ctl
aout [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [rst sel rfsh trim cmp_clk half sample ready code5 code4 code3 code2 code1 code0] to_analog

.control
save clk rst_n cmp rst sel rfsh trim cmp_clk half sample ready code5 code4 code3 code2 code1 code0
let stop = ready_time + period
tran 1n $&stop

* start of the sequencer and power-up length
meas tran t_start when v(rfsh)=0.6 rise=1 td=100n
meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
let powerup_us = (t_ready - t_start) * 1e6
print ready_us
print powerup_us

* break before make in the first trim period
meas tran t_rst_off when v(rst)=0.6 fall=1 td=1u
meas tran t_trim_on when v(trim)=0.6 rise=1 td=1u
meas tran t_trim_off when v(trim)=0.6 fall=1 td=1u
meas tran t_rst_on when v(rst)=0.6 rise=1 td=1u
let rst_trim_gap_ns = (t_trim_on - t_rst_off) * 1e9
let trim_rst_gap_ns = (t_rst_on - t_trim_off) * 1e9
print rst_trim_gap_ns
print trim_rst_gap_ns

* rst and trim both above half supply at any time
let both = (v(rst) gt 0.6) * (v(trim) gt 0.6)
meas tran rst_trim_overlap max both from=100n to=$&stop
print rst_trim_overlap

* final code, 21 for this comparator pattern
let last = length(time) - 1
let code = 0
let weight = 32
foreach bit code5 code4 code3 code2 code1 code0
  let code = code + weight * (v($bit)[last] gt 0.6)
  let weight = weight / 2
end
print code
.endc

.end

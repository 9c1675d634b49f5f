drift check: a search to code 20, then offsets of +0.3 mV at 27 C, -0.24 mV at 0 C and +1.46 mV at 85 C
* The held runs take the logic from the generated models, which must put code 20 on the code
* lines. The offset rises 0.02 mV a kelvin, so the change to 85 C, 1.16 mV, is the larger.
.include $ROOT/benches/timing.inc
.param pre={sequencer_start + 2*period} post={sequencer_start + 8*period + transfer_clock*clock}
.param decisions=6 held_code=-1
.subckt sequencer_stand_in vddd
vcmp cmp_clk 0 pulse(0 {vddd} {sequencer_start + 2*period + compare_clock*clock} 1n 1n {clock - 1n} {period} {decisions})
rcmp cmp_clk 0 1meg
.ends
.param vddd=1.2
xdut vddd sequencer_stand_in
vvddd vddd 0 {vddd}
vref vref 0 0.5
vready ready 0 pwl(0 0 {ready_time} 0 {ready_time + 1n} {vddd})
.if (held_code < 0)
vout out 0 pwl(0 0.5 {pre - 100n} 0.5 {pre - 99n} 0.496 {pre} 0.496 {pre + 1n} 0.5
+ {post - 100n} 0.5 {post - 99n} 0.5003 {post} 0.5003 {post + 1n} 0.5)
vcode5 code5 0 0
vcode4 code4 0 {vddd}
vcode3 code3 0 0
vcode2 code2 0 {vddd}
vcode1 code1 0 0
vcode0 code0 0 0
.else
bout out 0 V = 0.5 + 1e-3*(0.3 + 0.02*(temper - 27))
.include $ROOT/build/benches/held_logic.inc
vinputs inputs 0 0
.model to_logic adc_bridge in_low={vddd/2} in_high={vddd/2}
.model to_analog dac_bridge out_low=0 out_high={vddd}
ain [inputs inputs inputs] [clk_d rst_n_d cmp_d] to_logic
actl [clk_d rst_n_d cmp_d]
+ [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d] gribuf_logic
aout [rst_d sel_d rfsh_d trim_d cmp_clk_d half_d sample_d ready_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [rst sel rfsh trim held_cmp_clk half sample held_ready code5 code4 code3 code2 code1 code0] to_analog
.endif
.control
let stop = ready_time + 25n
tran 5n $&stop
.include $ROOT/benches/trim.ctl
.include $ROOT/benches/trim_drift.ctl
.endc
.end

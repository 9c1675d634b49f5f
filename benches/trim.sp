gribuf trim: one mismatch sample through the 18 us power-up, offset before and after the search
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=100n vref_start=0
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* the bus is held dark through the whole power-up
vpix pix 0 0
.control
* only the nodes that the measures read, and no event history of the logic
esave none
save out v(vref) ready xdut.cmp_clk code5 code4 code3 code2 code1 code0
* The logic's edges set the step, so it may stretch to half a clock period between them. The run
* goes on until ready has risen, which the trim figures need.
let stop = ready_time + 2*clock
tran 25n $&stop uic
.include $ROOT/benches/trim.ctl

* output excursion at the last decision, in the comparator's clock of the sixth trim period
let decision_at = sequencer_start + 7*period + compare_clock*clock + clock/2
meas tran decision find v(out) at=$&decision_at
let excursion_mv = (decision - vref_at)*1e3
print excursion_mv
.endc
.end

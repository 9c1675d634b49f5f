gribuf trim: one mismatch sample through the 18 us power-up, offset before and after the search
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=100n release=200n
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* the bus is held dark through the whole power-up
vpix pix 0 0
.control
* only the nodes that the measures read, and no event history of the logic
esave none
save out v(vref) code5 code4 code3 code2 code1 code0
* The logic's edges set the step, so it may stretch to half a clock period between them.
tran 25n 16.7u uic

* The sequencer starts at 325 ns. The untrimmed offset is read at the end of the second refresh
* period (mid-scale code), the trimmed one at the end of reset in the settling period.
meas tran pre find v(out) at=4.32u
meas tran post find v(out) at=16.668u
meas tran vref_at find v(vref) at=16.668u
let offset_pre_mv = abs(pre - vref_at) * 1e3
let offset_mv = abs(post - vref_at) * 1e3
print offset_pre_mv offset_mv

* output excursion at the last decision, clock 37 of the sixth trim period
meas tran decision find v(out) at=16.2u
let excursion_mv = (decision - vref_at) * 1e3
print excursion_mv

let last = length(time) - 1
let code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
let code_margin = code
if 63 - code < code_margin
  let code_margin = 63 - code
end
print code code_margin
.endc
.end

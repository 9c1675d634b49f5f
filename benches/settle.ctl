* settling time of the 2 V step, reset return and the peak load current each way
* The deck saves out and the load current @cload[i], and gives step_at (the bus edge),
* settled_at (where the step's final level is read), reset_at (the start of the reset) and
* returned_at (where the reset level is read).

* settling to 0.05% of the 2 V step
meas tran final find v(out) at=$&settled_at
let band = abs(v(out) - final)
meas tran t_last when band=1m cross=last from=$&step_at to=$&settled_at
let t_settle_ns = (t_last - step_at)*1e9
print t_settle_ns

* reset return to within 0.5 mV
meas tran level find v(out) at=$&returned_at
let off = abs(v(out) - level)
meas tran t_back when off=0.5m cross=last from=$&reset_at to=$&returned_at
let t_return_ns = (t_back - reset_at)*1e9
print t_return_ns

* peak current into the load on the step and out of it on the reset
meas tran i_up max @cload[i] from=$&step_at to=$&settled_at
meas tran i_down min @cload[i] from=$&reset_at to=$&returned_at
let i_peak_up_ma = i_up*1e3
let i_peak_down_ma = -i_down*1e3
print i_peak_up_ma i_peak_down_ma

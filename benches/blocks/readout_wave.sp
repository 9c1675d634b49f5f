gribuf readout waveforms for the datasheet plot: the pixels of the readout deck, written to a file
.param ramp=100n release=200n
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* full scale, dark, half scale, dark, as in the readout deck
vpix pix 0 pwl(0 0
+ 18.685u 0 18.705u -2 20.225u -2 20.245u 0
+ 22.685u 0 22.705u -1 24.225u -1 24.245u 0)

.control
save out xdut.xcore.sum sample ready
tran 2n 26.4u uic
wrdata readout_wave.txt v(out) v(xdut.xcore.sum) v(sample) v(ready)

meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
print ready_us
.endc
.end

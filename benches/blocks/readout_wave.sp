gribuf readout waveforms for the datasheet plot: the pixels of the readout deck, written to a file
.param ramp=100n vref_start=0
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* full scale, dark, half scale, dark, as in the readout deck
.param first_pixel={ready_time}
vpix pix 0 pwl(0 0
+ {first_pixel + edge_at} 0 {first_pixel + edge_at + edge_time} -2
+ {first_pixel + return_at} -2 {first_pixel + return_at + edge_time} 0
+ {first_pixel + 2*period + edge_at} 0 {first_pixel + 2*period + edge_at + edge_time} -1
+ {first_pixel + 2*period + return_at} -1 {first_pixel + 2*period + return_at + edge_time} 0)

.control
save out xdut.xcore.sum sample ready
let stop = ready_time + 4*period + 75n
tran 2n $&stop uic
wrdata readout_wave.txt v(out) v(xdut.xcore.sum) v(sample) v(ready)

meas tran t_ready when v(ready)=0.6 rise=1
let ready_us = t_ready * 1e6
print ready_us
.endc
.end

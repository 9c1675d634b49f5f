gribuf settle: 2 V step on 47 pF with a 4 us transfer phase, then the reset return from 2.5 V
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.include $ROOT/benches/timing.inc
.include $ROOT/benches/fixture.inc
.param vdd=3.3 vddd=1.2 ramp=100n vref_start=0
.options method=gear reltol=1e-4

* Controls at the logic level with 1 ns edges: two periods of refresh, one pixel whose transfer is
* stretched to 4 us, and a period of reset after it, each pixel with the refresh in clock 5.
* The hold before the reset is a clock longer than the sequencer's.
.param transfer_time=4u
.param first_pixel={release + 2*period}
.param reset_end={first_pixel + transfer_clock*clock}
.param hold_start={reset_end + transfer_time}
.param second_pixel={hold_start + (pixel_clocks - hold_clock + 1)*clock}
.param refresh_at={refresh_clock*clock}
vrst rst 0 pwl(0 0 {release} 0 {release + 1n} {vddd} {reset_end} {vddd} {reset_end + 1n} 0
+ {second_pixel} 0 {second_pixel + 1n} {vddd})
vsel sel 0 pwl(0 0 {release} 0 {release + 1n} {vddd} {hold_start} {vddd} {hold_start + 1n} 0
+ {second_pixel} 0 {second_pixel + 1n} {vddd})
vrfsh rfsh 0 pwl(0 0 {release} 0 {release + 1n} {vddd} {first_pixel} {vddd} {first_pixel + 1n} 0
+ {first_pixel + refresh_at} 0 {first_pixel + refresh_at + 1n} {vddd}
+ {first_pixel + refresh_at + clock} {vddd} {first_pixel + refresh_at + clock + 1n} 0
+ {second_pixel + refresh_at} 0 {second_pixel + refresh_at + 1n} {vddd}
+ {second_pixel + refresh_at + clock} {vddd} {second_pixel + refresh_at + clock + 1n} 0)
vtrim trim 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vcode5 code5 0 pwl(0 0 {release} 0 {release + 1n} {vddd})
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* pixel: the bus edge 10 ns into transfer, the return during hold
.param bus_return={hold_start + (return_clock - hold_clock)*clock}
vpix pix 0 pwl(0 0 {reset_end + edge_delay} 0 {reset_end + edge_delay + edge_time} -2
+ {bus_return} -2 {bus_return + edge_time} 0)

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core

.csparam step_at={reset_end + edge_delay}
.csparam settled_at={hold_start - clock}
.csparam reset_at={second_pixel}
.csparam returned_at={second_pixel + period - clock}

.control
save out @cload[i]
let stop = reset_at + period
tran 1n $&stop uic
.include $ROOT/benches/settle.ctl

* the step's settling error, for the datasheet's plot
let error = v(out) - final
set wr_singlescale
wrdata settle_error.txt error
.endc
.end

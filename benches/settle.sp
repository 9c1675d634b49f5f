gribuf settle: 2 V step on 47 pF with a 4 us transfer phase, then the reset return from 2.5 V
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vdd=3.3 vddd=1.2
.options method=gear reltol=1e-4

* supplies from discharged nodes, bias current and reference
vvdd vdd 0 pwl(0 0 100n {vdd})
vvddd vddd 0 pwl(0 0 100n {vddd})
ibias vdd ibias 10u
vref vref_src 0 0.5
rref vref_src vref 50
cref vref 0 10n

* Controls at the logic level with 1 ns edges: 4 us of refresh, one pixel whose transfer is
* stretched to 4 us, and a 2 us reset after it with the refresh in its sixth clock (clock 5).
vrst rst 0 pwl(0 0 200n 0 201n {vddd} 4.55u {vddd} 4.551u 0 8.75u 0 8.751u {vddd})
vsel sel 0 pwl(0 0 200n 0 201n {vddd} 8.55u {vddd} 8.551u 0 8.75u 0 8.751u {vddd})
vrfsh rfsh 0 pwl(0 0 200n 0 201n {vddd} 4.2u {vddd} 4.201u 0 4.45u 0 4.451u {vddd} 4.5u {vddd} 4.501u 0
+ 9.0u 0 9.001u {vddd} 9.05u {vddd} 9.051u 0)
vtrim trim 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vcode5 code5 0 pwl(0 0 200n 0 201n {vddd})
vcode4 code4 0 0
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0

* pixel: the bus edge 10 ns into transfer, the return during hold
vpix pix 0 pwl(0 0 4.56u 0 4.58u -2 8.6u -2 8.62u 0)
rpix pix drive 1k
xpixel bus drive cap_cmim w=36.5u l=36.5u m=1

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core
* the load current through a 0 V source, for the peak output current each way
vload out load 0
cload load 0 47p

.control
save out vload#branch
tran 1n 10.75u uic

* settling to 0.05% of 2 V after the bus edge
meas tran final find v(out) at=8.5u
let band = abs(v(out) - final)
meas tran t_last when band=1m cross=last from=4.56u to=8.5u
let t_settle_ns = (t_last - 4.56u) * 1e9
print t_settle_ns

* reset return from 2.5 V to within 0.5 mV
meas tran level find v(out) at=10.7u
let off = abs(v(out) - level)
meas tran t_back when off=0.5m cross=last from=8.75u to=10.7u
let t_return_ns = (t_back - 8.75u) * 1e9
print t_return_ns

meas tran i_up max vload#branch from=4.56u to=5u
meas tran i_down min vload#branch from=8.75u to=9.2u
let i_peak_up_ma = i_up * 1e3
let i_peak_down_ma = -i_down * 1e3
print i_peak_up_ma i_peak_down_ma

* the step's settling error, for the datasheet's plot
let error = v(out) - final
set wr_singlescale
wrdata settle_error.txt error
.endc
.end

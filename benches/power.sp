gribuf power: supply power with the pixel clock running, at trim codes 0, 32 and 63
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.include $ROOT/benches/timing.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/logic_power.inc
.param vdd=3.3 vddd=1.2 code=32 ramp=100n vref_start=0
* One mismatch sample at tt stalled in the isolated well's diode during the supply ramp (timestep
* too small). A 1 TOhm shunt on every node carries it through and draws well under 1 nA in all.
.options method=gear reltol=1e-4 rshunt=1e12

* refresh until the first of three dark pixels, each with rst to clock 6, rfsh in clock 5 and sel
* to clock 36
.param first_pixel={2*period}
.param reset_end={transfer_clock*clock} select_end={hold_clock*clock} refresh_at={refresh_clock*clock}
vrst rst 0 pwl(0 0 {release} 0 {release + 1n} {vddd}
+ {first_pixel + reset_end} {vddd} {first_pixel + reset_end + 1n} 0
+ {first_pixel + period} 0 {first_pixel + period + 1n} {vddd}
+ {first_pixel + period + reset_end} {vddd} {first_pixel + period + reset_end + 1n} 0
+ {first_pixel + 2*period} 0 {first_pixel + 2*period + 1n} {vddd}
+ {first_pixel + 2*period + reset_end} {vddd} {first_pixel + 2*period + reset_end + 1n} 0)
vsel sel 0 pwl(0 0 {release} 0 {release + 1n} {vddd}
+ {first_pixel + select_end} {vddd} {first_pixel + select_end + 1n} 0
+ {first_pixel + period} 0 {first_pixel + period + 1n} {vddd}
+ {first_pixel + period + select_end} {vddd} {first_pixel + period + select_end + 1n} 0
+ {first_pixel + 2*period} 0 {first_pixel + 2*period + 1n} {vddd}
+ {first_pixel + 2*period + select_end} {vddd} {first_pixel + 2*period + select_end + 1n} 0)
vrfsh rfsh 0 pwl(0 0 {release} 0 {release + 1n} {vddd} {first_pixel} {vddd} {first_pixel + 1n} 0
+ {first_pixel + refresh_at} 0 {first_pixel + refresh_at + 1n} {vddd}
+ {first_pixel + refresh_at + clock} {vddd} {first_pixel + refresh_at + clock + 1n} 0
+ {first_pixel + period + refresh_at} 0 {first_pixel + period + refresh_at + 1n} {vddd}
+ {first_pixel + period + refresh_at + clock} {vddd} {first_pixel + period + refresh_at + clock + 1n} 0
+ {first_pixel + 2*period + refresh_at} 0 {first_pixel + 2*period + refresh_at + 1n} {vddd}
+ {first_pixel + 2*period + refresh_at + clock} {vddd} {first_pixel + 2*period + refresh_at + clock + 1n} 0)
vtrim trim 0 0
vcmpclk cmp_clk 0 0
vhalf half 0 0
vcode5 code5 0 {vddd*floor(code/32)}
vcode4 code4 0 {vddd*(floor(code/16)-2*floor(code/32))}
vcode3 code3 0 {vddd*(floor(code/8)-2*floor(code/16))}
vcode2 code2 0 {vddd*(floor(code/4)-2*floor(code/8))}
vcode1 code1 0 {vddd*(floor(code/2)-2*floor(code/4))}
vcode0 code0 0 {vddd*(code-2*floor(code/2))}
vpix pix 0 0

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core

* the last two pixels are averaged
.csparam power_from={first_pixel + period}
.csparam power_to={first_pixel + 3*period}

.control
save vdd vddd vvdd#branch vvddd#branch
.include $ROOT/benches/power.ctl
.endc
.end

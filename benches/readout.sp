gribuf readout: power-up trim, then a full-scale, a dark and a half-scale pixel
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=100n vref_start=0
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* Pixel pattern from ready: full scale, dark, half scale, dark. Each bus edge is 10 ns into
* transfer, and each return starts at clock 38 of its pixel.
.param first_pixel={ready_time}
.csparam first_pixel={first_pixel}
vpix pix 0 pwl(0 0
+ {first_pixel + edge_at} 0 {first_pixel + edge_at + edge_time} -2
+ {first_pixel + return_at} -2 {first_pixel + return_at + edge_time} 0
+ {first_pixel + 2*period + edge_at} 0 {first_pixel + 2*period + edge_at + edge_time} -1
+ {first_pixel + 2*period + return_at} -1 {first_pixel + 2*period + return_at + edge_time} 0)
.control
save out v(vref) v(vdd) xdut.xcore.sum ready sample code5 code4 code3 code2 code1 code0
let stop = first_pixel + 4*period + 75n
tran 2n $&stop uic

compose steps values 2 0 1 0
.include $ROOT/benches/pixel_error.ctl
let signed_full_mv = signed_mv[0]
let signed_dark1_mv = signed_mv[1]
let signed_half_mv = signed_mv[2]
let signed_dark2_mv = signed_mv[3]
print signed_full_mv signed_dark1_mv signed_half_mv signed_dark2_mv

* reset level of the first pixel, 7 ns before rst falls
let at = first_pixel + transfer_clock*clock - 7n
meas tran reset_full find v(out) at=$&at
let offset_reset_mv = (reset_full - vref_at)*1e3
print offset_reset_mv

* Summing node at the reset after the full-scale pixel. The isolated p-well of S_rst sits on sum,
* so its junctions are the n+ at out and the n-isolation at vdd; a positive figure is forward bias.
let reset_from = first_pixel + period
let reset_to = reset_from + transfer_clock*clock
meas tran sum_peak max v(xdut.xcore.sum) from=$&reset_from to=$&reset_to
let well_out = v(xdut.xcore.sum) - v(out)
let well_iso = v(xdut.xcore.sum) - v(vdd)
meas tran well_out_max max well_out from=$&first_pixel to=$&stop
meas tran well_iso_max max well_iso from=$&first_pixel to=$&stop
let sum_peak_v = sum_peak
let well_forward_mv = max(well_out_max, well_iso_max) * 1e3
print sum_peak_v well_forward_mv

* deepest dip of the summing node at a bus edge, which the switch charge deck must reach
meas tran sum_dip min v(xdut.xcore.sum) from=$&first_pixel to=$&stop
let sum_dip_v = sum_dip
print sum_dip_v

let last = length(time) - 1
let trim_code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
print trim_code
.endc
.end

gribuf readout: power-up trim, then a full-scale, a dark and a half-scale pixel
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=100n release=200n
.include $ROOT/benches/chip.inc
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* Pixel pattern, starting when ready rises at 18.325 us: full scale, dark, half scale, dark.
* Each bus edge is 10 ns into transfer, and each return starts at clock 38 of its pixel.
vpix pix 0 pwl(0 0
+ 18.685u 0 18.705u -2 20.225u -2 20.245u 0
+ 22.685u 0 22.705u -1 24.225u -1 24.245u 0)
.control
save out v(vref) v(vdd) xdut.xcore.sum ready sample code5 code4 code3 code2 code1 code0
tran 2n 26.4u uic

* the pattern must not start before ready
meas tran t_ready when v(ready)=0.6 rise=1
let ready_lead_ns = (18.685e-6 - t_ready) * 1e9
print ready_lead_ns

* reset level and held level of each pixel, read at the end of its hold window
meas tran vref_at find v(vref) at=18.3u
meas tran full find v(out) at=20.32u
meas tran dark1 find v(out) at=22.32u
meas tran half find v(out) at=24.32u
meas tran dark2 find v(out) at=26.32u
meas tran reset_full find v(out) at=18.668u
meas tran reset_dark1 find v(out) at=20.668u
meas tran reset_half find v(out) at=22.668u
meas tran reset_dark2 find v(out) at=24.668u
let offset_reset_mv = (reset_full - vref_at) * 1e3
print offset_reset_mv
let signed_full_mv = (full - vref_at - 2) * 1e3
let signed_half_mv = (half - vref_at - 1) * 1e3
let signed_dark1_mv = (dark1 - vref_at) * 1e3
let signed_dark2_mv = (dark2 - vref_at) * 1e3
print signed_full_mv signed_half_mv signed_dark1_mv signed_dark2_mv
let err_full = abs(full - vref_at - 2) * 1e3
let err_dark1 = abs(dark1 - vref_at) * 1e3
let err_half = abs(half - vref_at - 1) * 1e3
let err_dark2 = abs(dark2 - vref_at) * 1e3
print err_full err_dark1 err_half err_dark2
let errs = unitvec(4)
let errs[0] = err_full
let errs[1] = err_dark1
let errs[2] = err_half
let errs[3] = err_dark2
let err_mv = vecmax(errs)
print err_mv

* Summing node at the reset after the full-scale pixel. The isolated p-well of S_rst sits on sum,
* so its junctions are the n+ at out and the n-isolation at vdd; a positive figure is forward bias.
meas tran sum_peak max v(xdut.xcore.sum) from=20.325u to=20.675u
let well_out = v(xdut.xcore.sum) - v(out)
let well_iso = v(xdut.xcore.sum) - v(vdd)
meas tran well_out_max max well_out from=18.325u to=26.4u
meas tran well_iso_max max well_iso from=18.325u to=26.4u
let sum_peak_v = sum_peak
let well_forward_mv = max(well_out_max, well_iso_max) * 1e3
print sum_peak_v well_forward_mv

let last = length(time) - 1
let trim_code = 32*(v(code5)[last] gt 0.6) + 16*(v(code4)[last] gt 0.6) + 8*(v(code3)[last] gt 0.6) + 4*(v(code2)[last] gt 0.6) + 2*(v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
print trim_code
.endc
.end

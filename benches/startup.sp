gribuf startup: from discharged nodes, a slow supply ramp, the trim and the first two pixels
.lib cornerMOShv.lib mos_tt
.param vdd=3.3 vddd=1.2 ramp=1u vref_start=0
.include $ROOT/benches/chip.inc
* rst_n is released after the slow ramp, which overrides timing.inc's release, so it stands after it
.param release=1.2u
.model gribuf_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/gribuf_ctrl.vvp"] delay=100p

* pixel pattern from ready: full scale, then dark
.param first_pixel={ready_time}
.csparam first_pixel={first_pixel}
vpix pix 0 pwl(0 0 {first_pixel + edge_at} 0 {first_pixel + edge_at + edge_time} -2
+ {first_pixel + return_at} -2 {first_pixel + return_at + edge_time} 0)
.control
save out v(vref) ready
let stop = first_pixel + 2*period + 75n
tran 2n $&stop uic

compose steps values 2 0
.include $ROOT/benches/pixel_error.ctl
.endc
.end

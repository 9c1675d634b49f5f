pixel error check: four pixels whose worst error, -1.2 mV, is the first
* out sits at vref while each pixel resets and at its level only from the hold window, so a
* level read at the wrong time reads wrong. Errors of the four pixels: -1.2, 0.3, 0.5, -0.1 mV.
.include $ROOT/benches/timing.inc
.param first_pixel=1u hold={hold_clock*clock}
.csparam first_pixel={first_pixel}
vref vref 0 0.5
vready ready 0 pwl(0 0 500n 0 501n 1.2)
vout out 0 pwl(0 0.5
+ {first_pixel + hold} 0.5 {first_pixel + hold + 1n} 2.4988
+ {first_pixel + period} 2.4988 {first_pixel + period + 1n} 0.5
+ {first_pixel + period + hold} 0.5 {first_pixel + period + hold + 1n} 0.5003
+ {first_pixel + 2*period} 0.5003 {first_pixel + 2*period + 1n} 0.5
+ {first_pixel + 2*period + hold} 0.5 {first_pixel + 2*period + hold + 1n} 1.5005
+ {first_pixel + 3*period} 1.5005 {first_pixel + 3*period + 1n} 0.5
+ {first_pixel + 3*period + hold} 0.5 {first_pixel + 3*period + hold + 1n} 0.4999)
rready ready 0 1meg
rout out 0 1meg
.control
tran 1n 9u
compose steps values 2 0 1 0
.include $ROOT/benches/pixel_error.ctl
.endc
.end

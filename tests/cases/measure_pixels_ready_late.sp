pixel error check: ready rises 40 ns after the first bus edge, which must fail
.include $ROOT/benches/timing.inc
.param first_pixel=1u hold={hold_clock*clock}
.csparam first_pixel={first_pixel}
vref vref 0 0.5
vready ready 0 pwl(0 0 1.4u 0 1.401u 1.2)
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

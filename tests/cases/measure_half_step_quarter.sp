half step check: an ideal DAC whose half-step unit is half a unit, a quarter of a code step (0.25)
.param unit=100n half_units=0.5
vfn fn 0 0.45
vfp fp 0 0.45
vcode code 0 0
vhalf half 0 0
bfn fn 0 i = {unit}*(63 - v(code) + {half_units}*v(half))
bfp fp 0 i = {unit}*v(code)
.control
dc vcode 0 63 1
let fold_off = i(vfn) - i(vfp)
alter vhalf dc = 1
dc vcode 0 63 1
.include $ROOT/benches/half_step.ctl
.endc
.end

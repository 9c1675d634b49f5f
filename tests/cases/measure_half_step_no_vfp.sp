half step check: no source on fp, which must fail
.param unit=100n half_units=1
vfn fn 0 0.45
vcode code 0 0
vhalf half 0 0
bfn fn 0 i = {unit}*(63 - v(code) + {half_units}*v(half))
rfp fp 0 1meg
bfp fp 0 i = {unit}*v(code)
.control
dc vcode 0 63 1
let fold_off = i(vfn) - i(vfp)
alter vhalf dc = 1
dc vcode 0 63 1
.include $ROOT/benches/half_step.ctl
.endc
.end

noise sum check: the reset run missing, which must fail
.temp 85
vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg noisy=0
.control
op
set temp_c = $&v(temp_c)
noise v(out) vin dec 20 1k 10meg
let integrating_uv = onoise_total*1e6
set integrating_uv = $&integrating_uv
.include $ROOT/benches/noise_sum.ctl
.endc
.end

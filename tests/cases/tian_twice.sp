loop probe check: two loops probed in one deck, 51.9 deg and then 84.9 deg
* T(s) = gain / ((1 + s/2pi 1k) (1 + s/2pi 1M)) with gain 1000, then 100 (84.9 deg at 99.5 kHz)
.param gain=1000
vplus vp 0 0
eamp n1 0 vp vm {gain}
r1 n1 n2 1meg
c1 n2 0 159.155p
ebuf n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
.param probe_v=1 probe_i=0
vprobe probe_load n4 dc 0 ac {probe_v}
iprobe 0 probe_load dc 0 ac {probe_i}
rjoin probe_load vm 1m
.control
.include $ROOT/benches/loop_probe.ctl
set pm_first = $&pm_deg
alterparam gain=100
.include $ROOT/benches/loop_probe.ctl
echo "pm_first = $pm_first"
let pm_second = pm_deg
print pm_second
.endc
.end

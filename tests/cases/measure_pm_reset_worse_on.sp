pm_reset check: the loop of 51.9 deg with the refresh on and of 84.9 deg with it off
* T(s) = gain / ((1 + s/2pi 1k) (1 + s/2pi 1M)), gain 1000 with rfsh_on at 1 and 100 with it at 0
.param rfsh_on=1
vplus vp 0 0
eamp n1 0 vp vm {100 + 900*rfsh_on}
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
.include $ROOT/benches/pm_reset.ctl
.endc
.end

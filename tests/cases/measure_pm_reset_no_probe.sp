pm_reset check: the loop left unbroken, with no probe sources, which must fail
.param rfsh_on=1
vplus vp 0 0
eamp n1 0 vp vm {100 + 900*rfsh_on}
r1 n1 n2 1meg
c1 n2 0 159.155p
ebuf n3 0 n2 0 1
r2 n3 n4 1k
c2 n4 0 159.155p
.param probe_v=1 probe_i=0
rjoin n4 vm 1m
.control
.include $ROOT/benches/pm_reset.ctl
.endc
.end

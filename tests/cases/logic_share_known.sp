logic share check: a stand-in that draws 20 uA from 1.2 V (24 uW) between two bursts that the window leaves out
.param vddd=1.2 clock=50n logic=0 logic_clocks=8 logic_release=200n
.csparam clock={clock}
.csparam logic_clocks={logic_clocks}
.csparam logic_stop={1200n}
.csparam logic_threshold={vddd/2}
.csparam logic_release={logic_release}
.options method=gear reltol=1e-4
vvddd vddd 0 {vddd}

* rfsh glitches before the release and rises at 400 ns, so the window is 400 to 800 ns
.if (logic == 1)
vlogic vddd logic_vddd 0
rlogic logic_vddd 0 60k
iburst logic_vddd 0 pwl(0 1m 300n 1m 301n 0 810n 0 811n 1m)
vrfsh logic_rfsh 0 pwl(0 0 50n 0 51n {vddd} 60n {vddd} 61n 0 400n 0 401n {vddd})
.endif

.control
.include $ROOT/benches/logic_power.ctl
echo "logic_uw = $logic_uw"
echo "reltol_after = $reltol"

* the stand-in is gone from the runs that follow
reset
save vvddd#branch
tran 1n 10n
meas tran i_after avg vvddd#branch from=0 to=10n
let vddd_ua_after = -i_after * 1e6
print vddd_ua_after
.endc
.end

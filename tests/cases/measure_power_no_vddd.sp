power check: no logic supply in the deck, which must fail
.param code=32 vdd=3.3 vddd=1.2
.csparam power_from=6u power_to=10u
vvdd vdd 0 pwl(0 0 2u 0 2.001u {vdd})
rload vdd 0 {10k*(1 + code/63)}
rlogic vdd 0 12k
.control
save vdd vddd vvdd#branch vvddd#branch
set logic_uw = 0
.include $ROOT/benches/power.ctl
.endc
.end

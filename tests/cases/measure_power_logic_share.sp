power check: worst code plus a logic share of 46 uW given by the deck (1255 uW)
* vdd feeds 10 kOhm (1 + code/63): 1089 uW at code 0, 722 uW at 32 and 544.5 uW at 63. vddd
* feeds 12 kOhm, 120 uW. The supply is off for the first third of the window's lead, so an
* average that starts too early reads low.
.param code=32 vdd=3.3 vddd=1.2
.csparam power_from=6u power_to=10u
vvdd vdd 0 pwl(0 0 2u 0 2.001u {vdd})
vvddd vddd 0 {vddd}
rload vdd 0 {10k*(1 + code/63)}
rlogic vddd 0 12k
.control
save vdd vddd vvdd#branch vvddd#branch
set logic_uw = 46
.include $ROOT/benches/power.ctl
.endc
.end

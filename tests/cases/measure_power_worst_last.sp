power check: supply power that rises with the code, worst at code 63 (1209 uW)
* vdd feeds 10 kOhm (2 - code/63): 544.5 uW at code 0, 730 uW at 32 and 1089 uW at 63. vddd
* feeds 12 kOhm, 120 uW. The supply is off for the first third of the window's lead, so an
* average that starts too early reads low.
.param code=32 vdd=3.3 vddd=1.2
.csparam power_from=6u power_to=10u
vvdd vdd 0 pwl(0 0 2u 0 2.001u {vdd})
vvddd vddd 0 {vddd}
rload vdd 0 {10k*(2 - code/63)}
rlogic vddd 0 12k
.control
save vdd vddd vvdd#branch vvddd#branch
set logic_uw = 0
.include $ROOT/benches/power.ctl
.endc
.end

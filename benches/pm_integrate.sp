gribuf pm_integrate: loop gain while integrating, through the feedback capacitor, refresh off
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.param vdd=3.3 probe_v=1 probe_i=0 rfsh_on=1
vvdd vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 0.5
vrst rst_h 0 0
vrstb rst_hb 0 {vdd}
vsel sel_h 0 {vdd}
vselb sel_hb 0 0
vtrim trim_h 0 0
vtrimb trim_hb 0 {vdd}
vrfsh rfsh_h 0 {vdd*rfsh_on}
vrfshb rfsh_hb 0 {vdd*(1-rfsh_on)}
.include $ROOT/benches/pm_core.inc
* The integrator has no DC path at its summing node, so a noiseless 100 MOhm resistor gives it one.
rdc sum out 100meg noisy=0

* The refresh is off while integrating, with the shifter nodes held as pm_reset holds them.
.include $ROOT/benches/shifter_hold.inc

.control
.include $ROOT/benches/shifter_hold.ctl
alterparam rfsh_on=0
.include $ROOT/benches/loop_probe.ctl
print pm_deg
set wr_singlescale
wrdata loop_integrate.txt loop_db loop_deg
.endc
.end

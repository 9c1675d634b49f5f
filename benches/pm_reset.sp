gribuf pm_reset: loop gain at unity feedback through S_rst, refresh on and off
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.param vdd=3.3 probe_v=1 probe_i=0 rfsh_on=1
vvdd vdd 0 {vdd}
ibias vdd ibias 10u
vref vref 0 0.5
vrst rst_h 0 {vdd}
vrstb rst_hb 0 0
vsel sel_h 0 {vdd}
vselb sel_hb 0 0
vtrim trim_h 0 0
vtrimb trim_hb 0 {vdd}
vrfsh rfsh_h 0 {vdd*rfsh_on}
vrfshb rfsh_hb 0 {vdd*(1-rfsh_on)}
.include $ROOT/benches/pm_core.inc

.include $ROOT/benches/shifter_hold.inc

.control
.include $ROOT/benches/shifter_hold.ctl
.include $ROOT/benches/loop_probe.ctl
set pm_on = $&pm_deg
set wr_singlescale
wrdata loop_reset_rfsh_on.txt loop_db loop_deg
alterparam rfsh_on=0
.include $ROOT/benches/loop_probe.ctl
set pm_off = $&pm_deg
wrdata loop_reset_rfsh_off.txt loop_db loop_deg
echo "pm_rfsh_on_deg = $pm_on"
echo "pm_rfsh_off_deg = $pm_off"
let margins = unitvec(2)
let margins[0] = $pm_on
let margins[1] = $pm_off
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end

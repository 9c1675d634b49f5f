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

* With the refresh off, the shifter nodes reach their DC level only through the switches' leakage,
* so the operating point converged only through the transient fallback, and to the leakage
* balance rather than to what the refresh left. For that case we hold each node at its
* refresh-on level through 1 MH, which is a short for the operating point and above 6 GOhm
* from 1 kHz up, far above the 5.4 pF shifter's own impedance.
.param gcn_held=0 gcp_held=0
.if (rfsh_on == 0)
vheldn heldn 0 {gcn_held}
lheldn heldn xota.gcn 1meg
vheldp heldp 0 {gcp_held}
lheldp heldp xota.gcp 1meg
.endif

.control
op
set gcn_on = "$&v(xota.gcn)"
set gcp_on = "$&v(xota.gcp)"
.include $ROOT/benches/loop_probe.ctl
set pm_on = $&pm_deg
alterparam gcn_held=$gcn_on
alterparam gcp_held=$gcp_on
alterparam rfsh_on=0
.include $ROOT/benches/loop_probe.ctl
set pm_off = $&pm_deg
echo "pm_rfsh_on_deg = $pm_on"
echo "pm_rfsh_off_deg = $pm_off"
let margins = unitvec(2)
let margins[0] = $pm_on
let margins[1] = $pm_off
let pm_deg = vecmin(margins)
print pm_deg
.endc
.end

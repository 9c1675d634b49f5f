gribuf pm_integrate: loop gain while integrating, through the feedback capacitor, refresh off
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vdd=3.3 vddd=1.2 probe_v=1 probe_i=0 rst_on=0 rfsh_on=1 ramp=100n vref_start=0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/core_inputs.inc
.include $ROOT/benches/loop_core.inc

* The integrator has no DC path at its summing node. 1 MH gives it one, as the shifter hold does:
* a short for the operating point and above 6 GOhm from 1 kHz up, far above Cf's 80 MOhm there.
ldc sum out 1meg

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

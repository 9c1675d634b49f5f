gribuf pm_reset: loop gain at unity feedback through S_rst, refresh on and off
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vdd=3.3 vddd=1.2 probe_v=1 probe_i=0 rst_on=1 rfsh_on=1 ramp=100n vref_start=0
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/core_inputs.inc
.include $ROOT/benches/loop_core.inc

.include $ROOT/benches/shifter_hold.inc

.control
.include $ROOT/benches/shifter_hold.ctl
.include $ROOT/benches/pm_reset.ctl
.endc
.end

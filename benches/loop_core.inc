* gribuf_core with its main loop broken at the OTA's inverting input for benches/loop_probe.ctl,
* a plain short with probe_v and probe_i at 0. make builds the copy from spice/gribuf_core.spice.
.include $ROOT/build/spice/gribuf_core_probe.spice
xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp
+ probe_load sum gribuf_core_probe
vprobe probe_load sum dc 0 ac {probe_v}
iprobe 0 probe_load dc 0 ac {probe_i}

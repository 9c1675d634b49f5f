gribuf ota_loop: the OTA alone at unity feedback with 47 pF, loop gain and phase margin
.param probe_v=1 probe_i=0
vvdd vdd 0 {vdd}
ibias vdd ibias 10u

* The bias bank is not drawn, so its schematic feeds the extracted OTA as part of the bench. No
* DAC is fed here, so the bank's DAC reference sinks its current from vdd.
.include $ROOT/build/xschem/bias.spice
xbias vdd 0 ibias vbp vcn vcnr vcpr vdd bias

* vref through a 1 kOhm source, refresh on, fn and fp left to the OTA
vref vref 0 0.5
rref vref inp 1k
vrfsh rfsh 0 {vdd}
vrfshb rfsh_b 0 0
xota vdd 0 inp probe_load out vbp vcn vcnr vcpr rfsh rfsh_b fn fp ota

* unity feedback from out to inn, broken by the loop probe
vprobe probe_load out dc 0 ac {probe_v}
iprobe 0 probe_load dc 0 ac {probe_i}
cload out 0 47p

.control
.include $ROOT/benches/loop_probe.ctl
print pm_deg
.endc
.end

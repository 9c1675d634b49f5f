* gribuf_core in the bench fixture, for the model bench, which drives the core's logic inputs and
* the pixel capacitor's far plate on node pix
.include $ROOT/benches/fixture.inc
.options klu

* The reference's filter starts charged, because the first pixel comes 2 us after power-up.
.param ramp=100n vref_start=0.5

xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core

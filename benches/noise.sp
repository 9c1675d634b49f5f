gribuf noise: .noise while integrating and in reset, with the reset kT/C added in quadrature
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.include $ROOT/spice/gribuf_core.spice
.param vdd=3.3 vddd=1.2 rst_on=0 rfsh_on=1 ramp=100n vref_start=0
.options sparse
.include $ROOT/benches/fixture.inc

* S_sel on in both runs, S_rst on only in the reset run. The refresh stays on: with it off the
* shifter nodes have no DC value, and at 85 C their leakage can leave an operating point with the
* PMOS cascode off. Above 1 kHz the 30 kOhm refresh path holds the cascode gates much as the
* shifters do.
.include $ROOT/benches/core_inputs.inc
xdut vdd vddd 0 ibias vref bus out rst sel rfsh trim cmp_clk half code5 code4 code3 code2 code1 code0 cmp gribuf_core

* The integrator has no DC path at its summing node. 1 MH gives it one, as the shifter hold does:
* a short for the operating point, noiseless, and above 6 GOhm from 1 kHz up. The 100 MOhm
* resistor it replaces stood beside Cf's 80 MOhm at 1 kHz and lowered the noise gain there by
* about a fifth.
ldc xdut.sum out 1meg
* the simulation temperature, for kT/C
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg noisy=0

.control
op
set temp_c = $&v(temp_c)
noise v(out) vref dec 20 1k 10meg
let integrating_uv = onoise_total*1e6
print integrating_uv
* output noise density while integrating, for the datasheet's plot
set wr_singlescale
wrdata noise_density.txt noise1.onoise_spectrum
set integrating_uv = $&integrating_uv

* reset
alterparam rst_on=1
reset
noise v(out) vref dec 20 1k 100meg
let reset_uv = onoise_total*1e6
set reset_uv = $&reset_uv

echo "the sum is an estimate from .noise, since ngspice has no periodic noise analysis"
.include $ROOT/benches/noise_sum.ctl
.endc
.end

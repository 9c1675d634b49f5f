gribuf noise: .noise while integrating and in reset, with the reset kT/C added in quadrature
.lib cornerMOShv.lib mos_tt
.include $ROOT/spice/leaf_cells.spice
.param vdd=3.3 integrating=1 probe_v=0 probe_i=0
.options sparse
vvdd vdd 0 {vdd}
ibias vdd ibias 10u
vref vref_src 0 dc 0.5 ac 1
rref vref_src vref 50
cref vref 0 10n

* S_sel on in both runs, S_rst on only in the reset run
vrst rst_h 0 {vdd*(1-integrating)}
vrstb rst_hb 0 {vdd*integrating}
vsel sel_h 0 {vdd}
vselb sel_hb 0 0
vtrim trim_h 0 0
vtrimb trim_hb 0 {vdd}
* The refresh stays on: with it off the shifter nodes have no DC value, and at 85 C their leakage
* can leave an operating point with the PMOS cascode off. Above 1 kHz the 30 kOhm refresh path
* holds the cascode gates much as the shifters do.
vrfsh rfsh_h 0 {vdd}
vrfshb rfsh_hb 0 0

.include $ROOT/benches/pm_core.inc
* The integrator has no DC path at its summing node, so a noiseless 100 MOhm resistor gives it
* one. Off-switch leakage at 85 C would push the output to a rail through anything much larger.
rdc sum out 100meg noisy=0
* the simulation temperature, for kT/C
btemp temp_c 0 v=temper
rtemp temp_c 0 1meg noisy=0

.control
op
set temp_c = $&v(temp_c)
noise v(out) vref dec 20 1k 10meg
let integrating_uv = onoise_total * 1e6
print integrating_uv
* output noise density while integrating, for the datasheet's plot
set wr_singlescale
wrdata noise_density.txt noise1.onoise_spectrum
set integrating_uv = $&integrating_uv

* reset: the OTA's own noise on the summing node is frozen when S_rst opens, and reaches out
* multiplied by (Ci + Cs + Cin)/Cf, with Cs and Cin about 0.75 pF in all
alterparam integrating=0
reset
noise v(out) vref dec 20 1k 100meg
let frozen_uv = onoise_total * 1e6 * (2.0 + 0.75) / 2.0
print frozen_uv

* kT/C of the summing node, referred through Cf
let ktc_uv = sqrt(1.380649e-23 * (273.15 + $temp_c) * (2.0 + 0.75 + 2.0) * 1e-12) / 2.0e-12 * 1e6
print ktc_uv

let vout_uv = sqrt($integrating_uv^2 + frozen_uv^2 + ktc_uv^2)
echo "the sum is an estimate from .noise, since ngspice has no periodic noise analysis"
print vout_uv
.endc
.end

# gribuf

gribuf is the analog video output of an infrared line-sensor readout chip on IHP SG13G2. It is a class AB charge integrator on 3.3 V sg13_hv devices that takes each pixel off a 2 pF multiplexed bus and settles it onto a 47 pF pad and board load, at 500 kHz. It carries the AIRS focal-plane output buffer (Foley, Low Power Highly Linear CMOS Output Buffer for Low Temperature Infrared Focal Plane Arrays, sections 2 and 3) over to this process. The buffer trims its own offset at power-up and then reads pixels for as long as it is clocked.

```
             ibias  vref                 S_rst
               |     |         +----------o o----------+
            +------+ |         |      Cf 2 pF          |
            | bias |-+         +---------||------------+
            +------+ |         |                       |
                |    |  S_sel  |  sum  +-----------+   |
   bus ---------|----|--o o----+-------| -         |   |
    (Ci 2 pF)   |    +--o o----(S_trim)| + ota     |---+---- out (47 pF)
                |              vref    +-----------+   |
                +---------> dac6 (fn, fp)    |         |
                                     strongarm <-------+
   clk, rst_n --> gribuf_ctrl (sequencer and SAR trim) --> lsup --> switch, DAC and comparator gates
```

## Results

Each row is held at the typical (tt, 3.3 V, 27 C), slow (ss with res, cap and hbt at wcs, 3.0 V, 0 C) and fast (ff with bcs, 3.6 V, 85 C) corners unless it names fewer, and the worst corner or mismatch sample is named. Every figure is from the sign-off run in the CI run of this revision (`.ci/run` on a clean clone, SIGNOFF PASS for both configurations, 1911 s on 8 cores), in which the OTA is its drawn layout, extracted by signoff with capacitance only, and the other blocks are their schematics with estimated wire loads, driven through the kit's standard-cell buffers. The model column is the real-number model, fitted at each corner by the model bench of the same run. No run with every block on its schematic was made for this revision. The run time is the longest run of the bench in that CI run, with 8 at once on 8 cores.

| Row | Limit | Extracted OTA | Model | Bench | Run time |
| --- | --- | --- | --- | --- | --- |
| readout_typical | 2 mV | 0.63 mV | | benches/readout.sp | 219 s |
| readout, every corner | 4 mV | 0.68 mV (slow) | | benches/readout.sp | |
| startup, every corner | 5 mV | 0.67 mV (slow) | | benches/startup.sp | 197 s |
| settling | 1500 ns | 283 ns (fast) | 363 ns (fast) | benches/settle.sp | 128 s |
| settling_stretch | 1000 ns | 283 ns (fast) | 363 ns (fast) | benches/settle.sp | |
| reset_return (project row), before the refresh | 250 ns | 198 ns (fast) | | benches/settle.sp | |
| peak_current_up (project row) | 1 mA | 1.16 mA (slow) | | benches/settle.sp | |
| peak_current_down (project row) | 1 mA | 2.60 mA (slow) | | benches/settle.sp | |
| pm_reset, refresh on and off | 55 deg | 61.1 deg (slow) | | benches/pm_reset.sp | 32 s |
| pm_integrate | 55 deg | 81.2 deg (fast) | | benches/pm_integrate.sp | 21 s |
| ota_pm_unity, OTA alone (signoff/ota.toml) | 55 deg | 63.1 deg (slow) | | benches/ota_loop.sp | |
| pm_ncell, pm_pcell, pm_nfold, pm_pfold (project rows) | 45 deg | 67.0, 66.7, 59.1, 51.8 deg | | benches/local_loops.py | 159 s |
| offset_trimmed, 30 seeds at tt and slow | 1 mV | 0.39 mV (slow) | | benches/trim.sp | 138 s a seed |
| trim_in_range, 30 seeds at tt and slow | 1 LSB | 21 LSB (tt) | | benches/trim.sp | |
| offset_untrimmed (stretch), 30 seeds at tt and slow | 20 mV | 5.22 mV (slow) | | benches/trim.sp | |
| comparator_offset (project row), 30 seeds at tt and slow | 15 mV | 9.78 mV (tt) | | benches/comparator.sp | 18 s a seed |
| half_step (project row) | 0.45 to 0.55 | 0.50 | | benches/blocks/dac6_linearity.sp | 42 s |
| c_inn_out (signoff/ota.toml) | 0.2 fF | 0 fF | | benches/ota_coupling.py | |
| noise, tt at 85 C (estimate) | 200 uV | 161 uV | | benches/noise.sp | 10 s |
| power at tt, codes 0, 32 and 63, logic included | 1000 uW | 567 uW | | benches/power.sp | 357 s |
| power_stretch at tt | 600 uW | 567 uW | | benches/power.sp | |
| inl, over 21 levels | 0.05 % | | 0.024 % (fast) | benches/model.py | 188 s |
| model_agreement, four pixels | 2 mV | | 0.62 mV (fast) | benches/model.py | |

| Logic row | Limit | Figure | Bench | Run time |
| --- | --- | --- | --- | --- |
| logic_bench | 0 checks | 0 of 2925 checks failed | benches/logic.sh (tb/gribuf_tb.sv) | 3 s with the reset test |
| logic_reset | 0 outputs | 0 outputs unknown | benches/logic.sh (tb/gribuf_reset_tb.sv) | |
| flow_violations | 0 | 0 | flow/run.sh | 128 s |
| slack_setup_slow, slack_hold_slow | 0 ns | 9.49 ns, 0.30 ns | flow/run.sh | |
| slack_setup_fast, slack_hold_fast | 0 ns | 9.79 ns, 0.13 ns | flow/run.sh | |

The model's settling time is that of its single-pole loop with the measured slew rates, so it reads about a quarter slower than the transistors. The noise figure is the integrating .noise (94 uV), the OTA noise frozen at reset (105 uV) and the reset kT/C (77 uV) added in quadrature. It is an estimate, because ngspice has no periodic noise analysis. The power figure is the core's worst code (547 uW at code 63) and the logic's 19.8 uW, which the power deck takes from the flow's netlist on the kit's standard cells in a short run of its own. The drawn OTA passes DRC and LVS in signoff/ota.toml, takes 18628 um2 and adds 690 fF of wiring capacitance. The logic takes 173 standard cells on 7065 um2 of core in the stock flow. All four planted faults (two in circuits, one in the layout, one in the logic) were caught in that run. The corner crossings and the spread over mismatch are recorded in doc/corners.rst, and the model's INL over 201 levels in doc/linearity.rst. signoff/pending lists every item that is not met, each with its figure: the plan's leakage budget at the bus-edge dip and a forward-biased junction in the summing node's well (each after six recorded attempts under doc/attempts/), the findings of the last review that the next changes of the switches and the DAC are to mend, and CI's time. The benches took 180.3 CPU-minutes in that run, against a budget of 180, and the whole run 1911 s against 30 minutes.

![Readout at tt](doc/plots/readout.png)

The plot (`make plots`, from benches/blocks/readout_wave.sp at tt, schematic, drawn before the offset-sink output stage and not redrawn for this revision) shows the full-scale, dark, half-scale and dark pixels of the readout deck after ready rises. At the reset after the full-scale pixel the output undershoots while the class AB stage pulls the 47 pF down, and at the full-scale bus edge the summing node dips below ground.

![OTA layout](doc/plots/ota_layout.png)

The layout plot (`make plots`, from build/layout/ota.gds, drawn with the klayout module of $PYTHON_EXE) shows the drawn OTA: the two level-shifter capacitors at the top, the class AB cells and output devices below them, and the compensation capacitors outside the supply risers. The datasheet (doc/datasheet.rst) has the rest of the curves and the schematics.

## Use

Two commands do all set-up on a fresh machine with the tools of this kind installed (ngspice 45, xschem, Icarus Verilog, Magic, OpenROAD with its flow scripts under FLOW_HOME, and the ihp-sg13g2 kit under PDK_ROOT):

```
make all && signoff sim signoff/gribuf.toml readout --corner tt     # reads pixels at the typical corner
make test                                                          # the project's tests
```

The first builds the leaf netlists from the schematics, the OTA's layout, the logic for d_cosim and, through one run of the stock flow without its DRC and timing (about 1.3 minutes on one thread), the logic on the kit's standard cells for the power deck, then reads a full-scale, a dark and a half-scale pixel after the power-up trim and prints each pixel's error. The second runs the tests of the project's own measurements (the decks' measurement control files, loop probe, local loops, couplings, the model bench, the flow's reports, the conversion of the flow's netlist to SPICE, the logic bench's script and the run-time report of CI), the check of the decks' pixel timing against the logic and its clock constraint, the logic bench and reset test, and the checks of bad input, and ends with a line `tests: N passed, M failed`.

Block decks (benches/blocks/) run by hand through benches/blocks.toml, which has the specification's corners and the crossings of its ranges, as in `signoff sim benches/blocks.toml tgate_charge --corner slow` or `make block DECK=benches/blocks/tgate_charge.sp CORNER=slow`. `make crossings` runs the block and loop decks once at each crossing corner, with every block on its schematic and again with the OTA drawn and extracted (benches/blocks_drawn.toml), keeps every log under build/crossings and writes the corners record's table from them. `make model-defaults` fits the model at tt and writes its defaults (model/gribuf_model_defaults.svh), which the logic bench runs on. `make mismatch` runs the settle and power decks over 30 seeds at tt and slow with the drawn OTA. `make trim-drift` trims at 27 C over 30 seeds at tt with the drawn OTA, reads each seed's offset at its code at 0 and 85 C, and prints the drift table. `make linearity` fits the model at the three corners and reads it over 201 levels into doc/linearity.rst, and `make plots` draws the datasheet's curves from simulations at tt (it needs matplotlib and ImageMagick's magick).

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/gribuf.toml` runs every bench at the typical, slow and fast corners and over the mismatch samples, holds each figure to the specification and checks that each planted fault is caught. Only a last line of SIGNOFF PASS is signed off. signoff/ota.toml signs off the drawn OTA alone (DRC, LVS, extraction and its loop at unity feedback). Both end with SIGNOFF PASS in the CI run. signoff/pending lists every item that is not met, with its reason. CI (`.ci/run`) builds everything, runs `make test`, runs signoff on each configuration in signoff/, prints the run time of each bench from its run folders, and prints signoff/pending.

## Ports

| Port | Dir | Level | Use |
| --- | --- | --- | --- |
| vdd | supply | 3.0 to 3.6 V | analog supply |
| vddd | supply | 1.08 to 1.32 V | logic supply |
| vss | supply | 0 V | ground |
| ibias | in | 10 uA | bias current into the pin, taken from vdd |
| vref | in | 0.5 V | reference and reset level |
| bus | in | 0.5 V when selected | pixel bus, joined to the summing node by S_sel |
| out | out | 0.5 to 2.5 V | video output into 47 pF |
| clk | in | 20 MHz | clock, vddd levels |
| rst_n | in | vddd | asynchronous assert, synchronous release, starts the trim |
| sample | out | vddd | high during the hold window, clocks 37 to 39 |
| ready | out | vddd | trim done, 18 us after the sequencer starts |
| code[5:0] | out | vddd | trim code, for test |

The bus must be held at its dark level while ready is low, because an edge on a floating bus during a trim step drives S_sel's junction forward. A pixel's bus edge comes 10 ns into the transfer phase, and its return to dark must not start before clock 38, 50 ns after sample rises, so that S_sel has opened.

## Files

| Folder | Contents |
| --- | --- |
| xschem/ | leaf cells: ota, bias, tgate, dac6, strongarm, lsup, lsdn |
| spice/ | gribuf_core.spice and the top gribuf.spice, written by hand |
| rtl/, tb/ | the sequencer and trim search, the logic bench around the model and the reset test |
| model/ | the real-number model of the buffer |
| flow/ | the stock OpenROAD flow for the logic, as one script with its configuration and constraints, and the conversion of its final netlist to SPICE |
| benches/ | signoff decks and command benches, block decks under benches/blocks/, and the configurations for hand runs (blocks.toml with the crossing corners, mismatch.toml) |
| layout/ | the OTA's layout, drawn by a Magic Tcl script from the kit's device generators |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, corners and linearity records, attempts at the unmet items, plots |
| tests/ | tests, their cases and the planted faults |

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

Every figure below is from the schematic (leaf cells netlisted from xschem, with estimated wire loads), from one `signoff run signoff/gribuf.toml` of this revision at the typical (tt, 3.3 V, 27 C), slow (ss, 3.0 V, 0 C) and fast (ff, 3.6 V, 85 C) corners. Where a row is held at every corner the worst corner is named. The run time is one run of the deck at tt during that sign-off run, with 8 decks running at once on 8 cores. Nothing is drawn or extracted yet.

| Row | Limit | Figure | Deck | Run time |
| --- | --- | --- | --- | --- |
| readout_typical | 2 mV | 1.14 mV | benches/readout.sp | 230 s |
| readout, every corner | 4 mV | 1.85 mV (fast) | benches/readout.sp | |
| startup, every corner | 5 mV | 1.84 mV (fast) | benches/startup.sp | 187 s |
| settling | 1500 ns | 258 ns (fast) | benches/settle.sp | 54 s |
| settling_stretch | 1000 ns | 258 ns (fast) | benches/settle.sp | |
| reset return to 0.5 mV (plan budget 300 ns) | | 180 ns (tt) | benches/settle.sp | |
| peak_current_up and peak_current_down (project rows) | 1 mA | 1.26 mA up (slow), 4.87 mA down (slow) | benches/settle.sp | |
| pm_reset, refresh on and off | 55 deg | 58.3 deg (slow) | benches/pm_reset.sp | 11 s |
| pm_integrate | 55 deg | 80.7 deg (tt) | benches/pm_integrate.sp | 3 s |
| offset_trimmed, 30 seeds at tt and slow | 1 mV | 0.42 mV (slow) | benches/trim.sp | 130 s a seed |
| trim_in_range, 30 seeds at tt and slow | 1 LSB | 18 LSB (tt) | benches/trim.sp | |
| offset_untrimmed (stretch), 30 seeds at tt and slow | 20 mV | 5.93 mV (tt) | benches/trim.sp | |
| comparator offset, 30 seeds at tt and slow | 15 mV | 9.87 mV (tt) | benches/comparator.sp | 13 s a seed |
| noise, tt at 85 C (estimate) | 200 uV | 175 uV | benches/noise.sp | 3 s |
| power, codes 0, 32 and 63 | 1000 uW | 854 uW | benches/power.sp | 111 s |
| power_stretch | 600 uW | 854 uW (not met) | benches/power.sp | |
| inl, model_agreement | 0.05 %, 2 mV | not built | | |
| logic bench, reset test, flow and slack | | not built | | |

The noise figure is the integrating .noise (103 uV), the OTA noise frozen at reset (120 uV) and the reset kT/C (77 uV) added in quadrature. It is an estimate, because ngspice has no periodic noise analysis. The whole of .ci/run took 1224 s on 8 cores in a clean clone.

![Readout at tt](doc/plots/readout.png)

The plot (`make plots`, from benches/blocks/readout_wave.sp at tt, schematic) shows the full-scale, dark, half-scale and dark pixels of the readout deck after ready rises. At each reset the output undershoots to about 0.07 V for some 50 ns while the class AB stage pulls the 47 pF down, and at each bus edge the summing node dips to about -0.25 V.

## Use

Two commands do all set-up on a fresh machine with the tools of this kind installed (ngspice 45, xschem, Icarus Verilog, the ihp-sg13g2 kit under PDK_ROOT):

```
make all && signoff sim signoff/gribuf.toml readout --corner tt     # reads pixels at the typical corner
make test                                                          # the project's tests
```

The first builds the leaf netlists from the schematics and the logic for d_cosim, then reads a full-scale, a dark and a half-scale pixel after the power-up trim and prints each pixel's error. The second runs the tests of the loop-gain probe, the run-time report of CI, the logic's Icarus bench and the checks of bad input, and ends with a line `tests: N passed, M failed`.

Block decks (benches/blocks/) run by hand through benches/blocks.toml, which has the specification's corners and the crossings of its ranges, as in `signoff sim benches/blocks.toml tgate_charge --corner slow` or `make block DECK=benches/blocks/tgate_charge.sp CORNER=slow`. `make crossings` runs the block and loop decks once at each crossing corner and keeps every log under build/crossings.

The project needs `signoff`, the sign-off command of this machine. `signoff run signoff/gribuf.toml` runs every bench at the typical, slow and fast corners and over the mismatch samples, and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. This revision ends with SIGNOFF OPEN, because the model, the logic's bench and flow, the layout and the planted faults are not built yet, and signoff/pending lists each of them. CI (`.ci/run`) builds everything, runs `make test`, runs signoff on each configuration in signoff/ and prints signoff/pending.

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
| rtl/, tb/ | the sequencer and trim search, and its Icarus bench |
| benches/ | signoff decks, and block decks under benches/blocks/ |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, design notes |
| tests/ | tests and their cases |

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand. A second review of the plan added two cases (R1 and R2). The table keeps each finding with the run that now covers it. Figures are from the sign-off run of the last clean-clone CI run, with the OTA extracted from its layout and the other blocks on their schematics, at tt unless named.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A dark pixel after a full-scale one. Reset must return about 98 pC, so at 0.5 mA the refresh starts unsettled and the next pixel inherits the residue.
     - Breaks readout at slow
     - Class AB output for about 1 mA each way, refresh in one clock only (clock 5 since AS2).
     - The settle deck prints the reset return time (188 ns at tt, 191 ns at slow, 199 ns at fast), which ends before the refresh starts 250 ns into reset. The readout deck reads a dark pixel after the full-scale one (0.40 mV at tt, 0.56 mV at slow, 0.15 mV at fast).
   * - DR2
     - The refresh loads the driver gate near the loop's crossover and costs reset phase margin.
     - Breaks pm_reset
     - Refresh through 30 kOhm of rhigh, about 160 ns with the 5.4 pF shifters. Two refresh-only periods at power-up.
     - pm_reset prints both cases and reports the worse (60.2 deg at slow, with the refresh off 0.8 to 1.0 deg below the refresh on). The startup deck starts from discharged nodes with a 1 us supply ramp (1.57 mV worst pixel, at fast, in the last CI run).
   * - DR3
     - Six MSB-first decisions truncate, leaving up to a whole step.
     - Breaks offset_trimmed
     - A half-step unit is on during the search only, so the search rounds.
     - The logic bench (tb/gribuf_tb.sv, sign-off row logic_bench) runs the sequencer around the real-number model with its offset at 0.05 and 0.95 of a step past a code on both sides of mid-scale, and holds each final code within half a step. Its planted fault leaves the half step off and fails that row. The trim deck prints each seed's residual.
   * - DR4
     - The comparator sees the residual multiplied by about 75, not by the DC gain.
     - Costs margin on offset_trimmed
     - Comparator offset within 15 mV at every sample.
     - The trim deck prints the output excursion at the last decision. The comparator deck holds the comparator's offset to 15 mV over 30 seeds at tt and slow (9.83 mV worst). It draws its own samples, so a seed's comparator there is not the one in that seed's trim run.
   * - DR5
     - S_sel opens on the virtual ground with no dummy, leaving about 1 mV on a dark pixel.
     - Breaks readout_typical
     - Dummies on the sum side of S_rst and S_sel, sized from the simulated charge split.
     - The dummies were resized in the core with the level shifters' edges, leaving under 0.01 mV on a dark pixel at tt. The readout deck reads dark pixels after trim (0.40 mV at tt, 0.56 mV worst at slow).
   * - DR6
     - A bus edge during a trim step drives S_sel's junction forward.
     - Breaks trim and readout
     - The bus is held dark while ready is low, and the benches start the pattern on ready.
     - The readout and startup decks print how long before the first bus edge ready rose. The README states the rule.
   * - DR7
     - A DAC with a fixed current moves the OTA's bias with the code.
     - Breaks power_stretch
     - Each bit steers its units between the folding nodes.
     - The power deck runs codes 0, 32 and 63 (790, 781 and 791 uW at tt). power_stretch (600 uW) is still missed.
   * - DR8
     - The OTA's noise on the summing node is frozen at reset and was missing from the budget.
     - Breaks noise
     - A second .noise run in the reset configuration, added in quadrature.
     - The noise deck prints each term (97, 106 and 77 uV at tt and 85 C, 163 uV in all).
   * - DR9
     - At the bus edge the summing node dips to about -0.33 V and the off switches leak.
     - Risk to readout at fast
     - The bodies of S_rst and its dummy sit on sum in an isolated p-well, and S_trim is weak. S_trim's body moved to vss for AS1, and its gate now follows sum while it is off.
     - benches/blocks/tgate_charge.sp gives 0.49 fC at fast (schematic) against the plan's 0.4 fC, nearly all of it S_rst's, so this is still open and listed, with three recorded attempts (doc/attempts/dr9_leakage.rst). The readout deck at fast reads 1.57 mV worst, within its 4 mV, and the model agrees with the transistors within 0.64 mV there (model bench).
   * - DR10
     - Sixty trim runs and a fault on the trim row would push CI past 30 minutes.
     - Risk to CI time
     - The trim deck runs the 18 us power-up only, and no fault aims at the trim row.
     - .ci/run prints its run time and each bench's (1426 s on 8 cores in the last clean-clone run, of which the 60 trim runs took 6702 s of run time, once the whole-chip decks' clock became a sine).
   * - R1
     - A PMOS signal device feeding a fixed fold sink subtracts, so the output mirror gets at most the sink current and the peak output current falls to about 128 uA.
     - Breaks reset return
     - Each fold sink's gate is driven from its fold cascode's drain, which is fed by a constant current, so the sink takes all the signal current and is the output mirror's input. The extra mirror is in the P path.
     - The project rows peak_current_up and peak_current_down hold the settle deck's peak load current to 1 mA at every corner (1.28 mA up and 3.32 mA down at slow, the worst).
   * - R2
     - A bus return on the clock edge that opens S_sel corrupts the held pixel, and a bench that returns at clock 38 still passes.
     - Breaks readout
     - The bus return starts no earlier than clock 38, 50 ns after sample rises, and the readout deck uses exactly that time.
     - The readout deck returns the bus at clock 38. The README states the rule.

Review of the built design
--------------------------

Before the OTA was drawn, the whole buffer as built was reviewed once more by a reviewer who had no part in it and worked by hand from the specification and the design. Its five findings (AS1 to AS5) and the local loops are below, each with the run that now covers it. Figures name the corner and say whether the OTA was the schematic or the extracted layout.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - AS1
     - At the reset after a full-scale pixel sum rises to about 2.2 V. S_trim's NMOS had its body on sum in the isolated p-well and its other side on vref, so that junction was forward biased by about 1.7 V, and in silicon it is also the emitter of a vertical NPN.
     - Silicon risk to readout_typical
     - S_trim's body is at vss, outside the well, which leaves only S_rst and its dummy in it.
     - The readout deck prints the peak of sum at that reset (2.25 V at tt, extracted) and the largest forward bias of any junction in the well. That is S_rst's own drain junction at out, forward biased by up to 0.26 V (slow) for some 27 ns while the reset current flows from sum to out through the switch, and it stays listed in signoff/pending. S_trim's leakage at the bus-edge dip rose from 0.53 to 1.30 fC at fast (tgate_charge), so it was not widened. Its gate now follows sum while it is off, which leaves 0.49 fC.
   * - AS2
     - Capacitance from inn to out adds to Cf, and the refresh edges in clock 6 land on the edge that opens S_rst, so their coupling into inn is frozen on every pixel.
     - Breaks readout_typical once extracted
     - inn runs between vss tracks under a vss shield. The refresh moved to clock 5, so both of its edges land while S_rst closes the loop.
     - The ota_coupling bench of signoff/ota.toml reads C(inn, out) from the extracted netlist against 0.2 fF. It reads 0 fF for C(inn, out) and for both refresh lines, out of 56 fF on inn in all. The logic bench checks rfsh in clock 5. The readout rows run on the extracted OTA.
   * - AS3
     - The half-step unit was two units in series into fn, a quarter of a code step, so the search left -0.75 to +0.25 of a step.
     - Breaks offset_trimmed in an unlucky seed
     - One whole unit into fn, which is half a code step.
     - The project row half_step holds the DAC deck's half step, as a share of a code step of the same fold current difference, between 0.45 and 0.55 at every corner (0.50 at tt; 0.25 before). Its planted fault restores the two units in series.
   * - AS4
     - The shifters put the output cascodes' gate capacitance and the layout's on the mirror nodes, and 150 fF on gcn and gcp took pm_reset at slow from 58.3 to 55.8 deg.
     - Breaks pm_reset at slow once extracted
     - Output mirror ratio 6 instead of 7, output cascodes of 72 um and 120 um instead of 120 um and 200 um, and nothing drawn under the shifters.
     - pm_reset at slow read 64.9 deg on the schematic after the fix, then 60.7 deg with the local loops compensated, and 60.2 deg with the OTA extracted. ota_pm_unity reads 64.7 deg at slow on the extracted OTA.
   * - AS5
     - A full-scale pixel at fast process, 3.0 V and 85 C, where the PMOS output device and its cascode share 0.5 V.
     - Risk to readout at that crossing
     - None needed.
     - One readout run at that crossing reads 1.65 mV on the full-scale pixel (schematic, in the corners record), against 4 mV.
   * - Local loops
     - Each class AB cell holds its loop device through a loop of its own, and each fold sink closes a follower loop. Broken at their high-impedance nodes, three of them had 18 to 25 deg at tt on the schematic, and a kick into w_p rang at 72 MHz.
     - Ringing at every corner, and a risk of oscillation over process and layout
     - A 30 kOhm zero and 7 x 7 um in each cell's compensation, and 10 x 10 um on gp.
     - The local_loops bench breaks each loop in a copy of the OTA as simulated, at reset with the refresh on and off and while integrating. Its rows hold each to 45 deg at every corner (56.3 deg worst, the P fold at slow, extracted).

We hold every local loop to 45 deg. A local loop closes as a pole pair near its crossover, and at 45 deg that pair has a damping factor of about 0.42. It then peaks by 2.4 dB, and its ringing falls to 0.05% within 7.6/(0.42 x 2 pi f_c), which is 50 to 65 ns for the cells and the N fold, which cross at 45 to 60 MHz, and about 36 ns for the P fold near 80 MHz. That is well inside the main loop's own linear settling to the same accuracy, about 155 ns for its 8 MHz crossover, so a local loop at 45 deg adds no tail that the settling row could see. Below 30 deg the damping factor falls under 0.3, the ringing outlasts the main loop's settling, and the peak of about 6 dB at 60 MHz comes within some 15 dB of the main loop's unity gain.

Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working concrete cases by hand. A second review of the plan added two cases (R1 and R2). The table keeps each finding with the run that now covers it. Figures are from the sign-off run of the CI run of this revision, with the OTA extracted from its layout and the other blocks on their schematics, at tt unless named.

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
     - The settle deck prints the reset return time (187 ns at tt, 193 ns at slow, 198 ns at fast), which reset_return holds to the refresh's start 250 ns into reset. The readout deck reads a dark pixel after the full-scale one (0.38 mV at tt, 0.67 mV at slow, 0.57 mV at fast).
   * - DR2
     - The refresh loads the driver gate near the loop's crossover and costs reset phase margin.
     - Breaks pm_reset
     - Refresh through 30 kOhm of rhigh, about 160 ns with the 5.4 pF shifters. Two refresh-only periods at power-up.
     - pm_reset prints both cases and reports the worse (61.1 deg at slow, with the refresh off 0.7 to 0.9 deg below the refresh on). The startup deck starts from discharged nodes with a 1 us supply ramp (0.67 mV worst pixel, at slow).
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
     - The dummies were resized in the core with the level shifters' edges, leaving under 0.01 mV on a dark pixel at tt. The readout deck reads dark pixels after trim (0.52 mV at tt, 0.64 mV worst at slow).
   * - DR6
     - A bus edge during a trim step drives S_sel's junction forward.
     - Breaks trim and readout
     - The bus is held dark while ready is low, and the benches start the pattern on ready.
     - The readout and startup decks print how long before the first bus edge ready rose. The README states the rule.
   * - DR7
     - A DAC with a fixed current moves the OTA's bias with the code.
     - Breaks power_stretch
     - Each bit steers its units between the folding nodes.
     - The power deck runs codes 0, 32 and 63 (791, 782 and 792 uW at tt for the core, 811 uW in all with the logic). power_stretch (600 uW) is still missed.
   * - DR8
     - The OTA's noise on the summing node is frozen at reset and was missing from the budget.
     - Breaks noise
     - A second .noise run in the reset configuration, added in quadrature.
     - The noise deck prints each term (97, 106 and 77 uV at tt and 85 C, 163 uV in all).
   * - DR9
     - At the bus edge the summing node dips to about -0.33 V and the off switches leak.
     - Risk to readout at fast
     - The bodies of S_rst and its dummy sit on sum in an isolated p-well, and S_trim is weak. S_trim's body moved to vss for AS1, and its gate now follows sum while it is off.
     - benches/blocks/tgate_charge.sp gives 0.49 fC at fast (schematic) against the plan's 0.4 fC, nearly all of it S_rst's, so this is still open and listed, with three recorded attempts (doc/attempts/dr9_leakage.rst). The readout deck at fast reads 1.44 mV worst, within its 4 mV, and the model agrees with the transistors within 0.65 mV there (model bench).
   * - DR10
     - Sixty trim runs and a fault on the trim row would push CI past 30 minutes.
     - Risk to CI time
     - The trim deck runs the 18 us power-up only, and no fault aims at the trim row.
     - .ci/run prints its run time, each bench's and their sum. The whole-chip decks keep ngspice's default trtol beside the logic's XSPICE devices (design notes), which halved the trim deck's run time. The clean-clone CI run of the revision before the offset-sink output stage took 1598 s on 8 cores, of which the 60 trim runs took 5491 s, and the benches 152 CPU-minutes in all. The CI run of this revision took 1911 s and 180.3 CPU-minutes (6779 s for the trim runs), just over the aim of 30 minutes and the budget of 180, which signoff/pending lists (ci_time).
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
     - The readout deck prints the peak of sum at that reset (2.25 V at tt, extracted) and the largest forward bias of any junction in the well. That is S_rst's own drain junction at out, forward biased by up to 0.265 V (slow) for some 27 ns while the reset current flows from sum to out through the switch, and it stays listed in signoff/pending. S_trim's leakage at the bus-edge dip rose from 0.53 to 1.30 fC at fast (tgate_charge), so it was not widened. Its gate now follows sum while it is off, which leaves 0.49 fC.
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
     - pm_reset at slow read 64.9 deg on the schematic after the fix, then 60.7 deg with the local loops compensated, 60.2 deg with the OTA extracted, and 60.1 deg with the kit buffers and the estimated wire loads of every net. ota_pm_unity reads 64.7 deg at slow on the extracted OTA.
   * - AS5
     - A full-scale pixel at fast process, 3.0 V and 85 C, where the PMOS output device and its cascode share 0.5 V.
     - Risk to readout at that crossing
     - None needed.
     - One readout run at that crossing reads 1.65 mV on the full-scale pixel (schematic, in the corners record), against 4 mV.
   * - Local loops
     - Each class AB cell holds its loop device through a loop of its own, and each fold sink closes a follower loop. Broken at their high-impedance nodes, three of them had 18 to 25 deg at tt on the schematic, and a kick into w_p rang at 72 MHz.
     - Ringing at every corner, and a risk of oscillation over process and layout
     - A 30 kOhm zero and 7 x 7 um in each cell's compensation, and 10 x 10 um on gp.
     - The local_loops bench breaks each loop in a copy of the OTA as simulated, at reset with the refresh on and off and while integrating. Its rows hold each to 45 deg at every corner (51.8 deg worst, the P fold at slow, extracted, in the CI run of this revision).

We hold every local loop to 45 deg. A local loop closes as a pole pair near its crossover, and at 45 deg that pair has a damping factor of about 0.42. It then peaks by 2.4 dB, and its ringing falls to 0.05% within 7.6/(0.42 x 2 pi f_c), which is 50 to 65 ns for the cells and the N fold, which cross at 45 to 60 MHz, and about 36 ns for the P fold near 80 MHz. That is well inside the main loop's own linear settling to the same accuracy, about 155 ns for its 8 MHz crossover, so a local loop at 45 deg adds no tail that the settling row could see. Below 30 deg the damping factor falls under 0.3, the ringing outlasts the main loop's settling, and the peak of about 6 dB at 60 MHz comes within some 15 dB of the main loop's unity gain.

Review of the signed-off buffer
-------------------------------

After sign-off the whole buffer was read once more against the specification's verification rules by a reviewer who had no part in it, who also ran its own decks beside the project's on the extracted OTA. SB1, SB2, SB4, SB5, SB7, SB8 and SB9 were mended first. SB3 and SB6 needed the output stage and the DAC to change, and are mended with the offset-sink output stage below. SB10 to SB12 change the switches and the DAC before those are drawn, so these three are recorded with the figures that hold them and stay open in signoff/pending.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SB1
     - A sequencer stuck at power-up keeps code 32, so both trim rows can pass with no search when a seed's untrimmed offset is under 1 mV.
     - A gating row that could not fail as it should
     - The trim deck's measurement needs six comparator clocks and ready, and the readout and startup decks need ready before the first bus edge, or the run is void.
     - benches/trim.ctl and benches/pixel_error.ctl, with tests on ideal decks (tests/measure_test.sh: five decisions, no ready, ready after the first bus edge). A copy of the trim deck with rst_n held low failed its run through `signoff sim` (run once, recorded in the design notes).
   * - SB2
     - The deck measurements that gate rows had no tests, so a doubled band, a swapped edge or a swapped sign would pass unseen.
     - Figures that could be wrong unseen
     - Each measurement is an included control file, tested on ideal decks with known answers, worst values in both orders and a missing vector.
     - tests/measure_test.sh runs each control file (settle, pixel_error, trim, comparator, power, noise_sum, pm_reset, half_step) on ideal decks. With the settling band doubled in a copy of benches/settle.ctl, its test failed (run once, recorded in the design notes).
   * - SB3
     - Reset after a full-scale pixel at ss, 85 C, 3.0 V with the OTA extracted: the output returns after the refresh starts at 250 ns.
     - Breaks the refresh rule at a crossing
     - The refresh's vcpr reference was too weak to hold its level while a refresh drew on it (OS1 below), so each refresh stepped the output. Its replica now runs at 5 uA.
     - reset_return holds the settle deck's figure to 250 ns at every corner (187 ns at tt, 193 ns at slow, 198 ns at fast, extracted). The settle deck at every crossing with the OTA extracted reads 160 to 239 ns (239 ns at ss, 85 C, 3.0 V), in the design notes and the corners record.
   * - SB4
     - Ideal bridges and sources drove the level shifters, and only sum, bus and out carried wire loads.
     - Optimistic figures on the schematic cells
     - A kit sg13g2_buf_1 drives every level shifter in every deck of the core, the logic's input cell loads cmp, an unknown logic output drives mid-rail, and every net between blocks and inside each undrawn cell carries an estimated load.
     - Every whole-chip and core deck through spice/gribuf_core.spice and spice/gribuf.spice. In the sign-off run of this revision readout_typical reads 0.63 mV and settling 283 ns at fast, with the OTA extracted. The estimates and the floorplan sketch they come from are in the design notes.
   * - SB5
     - The power deck left out the sequencer.
     - Power under-reported
     - The flow's final netlist of the logic, on the kit's standard cells, is clocked beside the core in the power deck.
     - The power deck prints p_logic_uw (19.8 uW at tt) and adds it to p_uw (567 uW at tt in the sign-off run of this revision). The share's measurement is tested on an ideal stand-in (tests/run, logic_share).
   * - SB6
     - The DAC's step is fixed while the input pair's transconductance falls with temperature, so a trimmed offset drifts as the die warms.
     - Risk to the trimmed offset over temperature
     - The DAC's reference current comes from a mirror degenerated by rhigh on its input and rppd on its output, so it follows their ratio and falls with temperature about as the input pair's gm does (-2400 against -2300 ppm/K). The input-referred step at tt goes 428, 432 and 439 uV at 0, 27 and 85 C, against 406, 431 and 491 uV before (operating points of the core in reset, schematic).
     - benches/trim_drift.sp trims at 27 C and reads each seed's offset at its code at 0 and 85 C, and `make trim-drift` runs it over 30 seeds at tt with the drawn OTA and prints the table (corners record). Its measurement, held logic and table are tested in tests/drift_test.sh.
   * - SB7
     - The model's trim parameters were constants, and the logic bench ran on defaults that were not this buffer.
     - The logic bench proved the search against another buffer
     - The model bench fits the DAC step, the decision gain and the comparator's offset at each corner, and `make model-defaults` writes the tt fit as the model's defaults.
     - The model bench prints lsb_mv, trim_gain and cmp_offset_mv at each corner, tested in tests/model_test.sh. The logic bench passes on the generated defaults (0 of 2925 checks failed).
   * - SB8
     - 100 MOhm across Cf lowered the noise gain at 1 kHz by about 22%.
     - Small
     - A 1 MH inductor closes the summing node's DC path.
     - The noise deck reads 94.5 uV integrating and 160.8 uV in all at tt and 85 C in the sign-off run of this revision.
   * - SB9
     - The logic bench's script took its bench from the environment, the switch charge deck had ideal capacitors and a fixed dip, and the DAC deck an ideal reference and fixed folding nodes.
     - Figures that did not follow their corner
     - Arguments in logic.sh, the kit's MIM unit and the readout deck's deepest dip in the switch deck, the bias bank and the core's folding-node levels in the DAC deck.
     - tests/logic_test.sh passes the arguments and holds that the old variables change nothing. tgate_charge reads 0.49 fC at fast with -0.33 V against the readout deck's deepest -0.303 V (slow). dac6_linearity reads its half step as 0.50 at every corner with the folding nodes at the core's levels (0.31 V at tt).
   * - SB10
     - At the reset after a bright pixel, S_trim's NMOS, whose gate follows sum while it is off, conducts from sum into vref.
     - Crosstalk from bright pixels through the reference
     - Open. A second NMOS in series on S_trim's vref side with its gate at vss when off, and a row on the charge into vref.
     - None yet. Listed in signoff/pending.
   * - SB11
     - The decision gain at the last trim step is about 35, not the plan's 75, so the comparator row no longer protects offset_trimmed on its own.
     - Costs margin on offset_trimmed
     - Open. A higher decision gain, and the comparator row's limit defended with the measured gain.
     - The model bench fits trim_gain at each corner (34.6 at tt, 31.8 at slow, 34.1 at fast). Listed in signoff/pending.
   * - SB12
     - The trim range is about +-13.8 mV at tt against the specification's "about +-20 mV".
     - A third short of the trim range
     - Open. About 40% more DAC step, kept out of the output's quiescent current.
     - The model bench fits lsb_mv at each corner. Listed in signoff/pending.

Observation at the review of the repairs
----------------------------------------

One readout deck at slow with the OTA extracted was read as waveforms after the repairs above. No row fails, and the finding is kept because the output stage is the next thing to change.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - SB13
     - While the output slews, the folding node on the slewing side cycles between about 0.15 and 1.3 V in 10 to 17 ns cycles (fn at the reset after a full-scale pixel, fp at the full-scale bus edge), and the cascode gate on that side follows it through its shifter, gcn up to 2.4 V and gcp down to 0.63 V, returning in 100 to 150 ns. At ss, 85 C, 3.0 V the slew lasts past the start of the refresh (SB3).
     - No row fails; a large-signal behaviour that the local-loop margins do not show
     - The offset-sink stage still cycles (fn and fp peak at 1.0 to 1.2 V, gcn reaches 2.8 to 3.1 V), but the output is back before the refresh at every crossing, and the cascode gates are then within 2.3 mV of their refreshed level.
     - The settle deck's nodes read 1 ns before the refresh at each crossing with the OTA extracted (design notes, "Output stage with a quiescent current of its own").

Review of the offset-sink output stage
--------------------------------------

The output stage was changed to meet the stretch power (design notes, "Output stage with a quiescent current of its own"). One reviewer who had no part in it was given the specification, that section of the design notes and the OTA's netlist at its first offset-sink sizes (mirror devices at L = 0.75 um), and worked cases on the schematic with the project's decks and decks of its own. It found two faults. The design notes at the time replaced the refresh rule by a rule on the cascode gates' deviation at the refresh start, and OS1 is why that rule was dropped.

.. list-table::
   :header-rows: 1

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - OS1
     - A charge of 2.16 uA for 50 ns into each cascode gate before the refresh after a full-scale pixel (ss, 85 C, 3.0 V) leaves both gates 17 mV off after the refresh, while the proposed gate rule reads 1.63 mV. One 50 ns refresh hardly moves a gate: each refresh pulls vcpr up by 44 to 48 mV, gcp sat 89 mV above the unloaded vcpr, and even the 4 us of continuous refresh at power-up left it 39 mV high.
     - The rule that was to replace the refresh rule could not fail on the fault it guards
     - The gate rule was dropped. The vcpr replica runs at 5 uA instead of 2.5 uA, so that the refresh holds its reference, and with that the output returns before the refresh at every crossing and the plan's refresh rule is kept.
     - reset_return at 250 ns in signoff/gribuf.toml, and the settle deck at every crossing (SB3). The review's deck and runs were not kept.
   * - OS2
     - While slewing, the idle side's fold sink now turns fully off (gn to 0.10 V on the step up, gp to 0.08 V on the return), because its offset sink takes more than the feed and the DAC's share. The peaks at ss, 85 C, 3.0 V fall from 1.17 to 1.10 mA up and from 2.95 to 2.66 mA down against the old sizes.
     - Low; every row holds
     - Recorded in the design notes. The offset sink was not reduced, since the power row needs it.
     - peak_current_up and peak_current_down at every corner, and the settle deck at the crossings (at least 1.05 mA up and 2.2 mA down, extracted).

The reviewer also worked these cases without finding a fault: the fold sinks at DAC codes 0, 32 and 63 (8.15 to 8.65 uA at tt), 30 mismatch samples at tt (least fold sink current 6.29 uA, output quiescent current 42.9 to 62.0 uA, untrimmed offset inside the trim range), the offset sinks' headroom (fn 0.31 V against a saturation voltage of 0.18 V at tt, 0.35 V at ss, 85 C, 3.0 V), and pm_reset at slow and at ss, 85 C, 3.0 V on the schematic. Start-up of the new diode, the fold loops, pm_integrate and noise were not worked by the reviewer. They are held by the startup, local_loops, pm_integrate and noise benches of the sign-off run.

Design notes
============

Each design failure met while building the buffer, with its cause and fix. Figures are from the schematic at tt, from the deck named, unless a corner is given.

Class AB cell could not close its local loop
--------------------------------------------
The first cell was a PMOS flipped voltage follower: the loop device's drain drove the tail's gate directly. With the inputs at 0.5 V the common source sits near 1.1 V, while the tail gate must sit a PMOS threshold below vdd, so the loop device had no drain voltage left and ran in triode. We now sense the loop device's current with an NMOS diode, copy a quarter of it against a 3 uA PMOS reference, and drive the tail mirror through an NMOS gain stage. The tail can still pull its gate to ground for peak current.

The local loop needs its compensation capacitor
-----------------------------------------------
Without the 5 x 5 um capacitor on the comparison node the N cell's loop oscillated near 200 MHz in the integrator, and 3 x 3 um was not enough. The capacitor costs 2 to 3 degrees of reset phase margin, so it stays at 5 x 5 um.

Fold sink starved during slewing
--------------------------------
In the flipped voltage follower at each fold, the sink's gate is charged only by the constant feed current. At the start of reset the N fold node rose to 3 V while the sink's gate crept up at 4.5 uA over about 1 pF, the N cell's loop lost its signal device and rang, and the output returned from 2.5 V in about 550 ns (settle deck). Each fold now has a booster: an NMOS that wakes when its fold node rises above about 0.6 V and, through a 1:2 PMOS mirror, charges the sink's gate. At rest the booster carries under 1 nA. The reset return is now 160 to 180 ns over the corners (settle deck in the sign-off run), and the settle deck at tt shows peaks of 5.28 mA into the load going down and 1.40 mA going up.

A PMOS booster bypassed the fold cascode
----------------------------------------
The first booster was a PMOS from the fold node to the sink's gate with its gate at ground. At rest the sink's gate sits above the fold node, so the PMOS conducted the other way, carried the whole feed current and left the fold cascode off, with the fold node at 0.75 V. The NMOS detector above replaced it.

Systematic offset from the P-path copy
--------------------------------------
The P path's extra NMOS copy of the fold sink sat with 2.3 V on its drain while the sink itself sat at 0.31 V, so at L = 1 um it carried 19 % more current, and the buffer had 7.1 mV of systematic offset at code 32. That left only 14 codes of trim below the nominal code. A cascode at the fold cascode's gate voltage now holds the copy's drain near the sink's, which brings the offset to 0.14 mV. It also caps the upward peak current near 1.4 mA, which removed the 200 mV overshoot on rising steps.

Output mirror poles cost the reset phase margin
-----------------------------------------------
With the sinks and output devices at L = 2 um the gates of the 7x output devices made the mirror poles near 10 MHz, and the reset loop crossing at 8 MHz had 47 degrees. At L = 1 um the reset margin is 59 degrees at tt, 58 at slow and 60 at fast (pm_reset deck), and the integrated noise fell from 178 to 90 uV at 27 C. The output devices' lower output resistance is made up by the larger shifters and a higher NMOS cascode bias below.

Floating cascode gates cost DC gain
-----------------------------------
Between refreshes the output cascode gates float on their level shifters. The hv NMOS couples about 1.3 fF per um of width from drain to gate, so with 2.4 pF shifters a 2 V output step lifted the NMOS cascode gate by 115 mV and the output device's drain with it, and the full-scale pixel lost about 10 mV. The shifters are now 5.4 pF and move 11 mV for the same step. The NMOS output device sat at the edge of saturation with 0.28 V on its drain, so the output cascode reference was raised until it sits at 0.32 V. The readout deck then reads the full-scale pixel 1.14 mV low at tt and 1.85 mV low at fast (sign-off run), which is the largest error of any pixel.

Bias reference ran at 2.5 times its current
-------------------------------------------
The bias bank mirrored the whole 10 uA into the PMOS reference instead of 4 uA, so every PMOS unit carried 2.5 uA and the power deck read 1351 uW. The NMOS copy is now three devices of 1.6/4, for 6 uA into four PMOS units (1.5 uA each), and the power deck reads 907 uW at code 63.

Switch pedestals with real gate edges
-------------------------------------
The dummies sized against ideal complementary edges left -1.0 mV on a dark pixel from S_sel and -0.3 mV from S_rst, because the level shifter's second phase lags its first by about 1.5 ns. The dummies were resized in the core with the shifters' own edges (S_sel dummy 1.63 um, S_rst dummy 1.28 um), which leaves under 0.01 mV of each at tt.

No operating point for the whole chip
-------------------------------------
The logic starts with every switch open, so the summing node has no DC path and ngspice's operating point fails. The whole-chip decks start from discharged nodes (uic) with the supplies ramped over 100 ns, which is also the power-up the buffer must survive.

d_cosim reported time reversals
-------------------------------
After a rejected analog step ngspice goes back by a few picoseconds, and Icarus cannot follow. With the logic at a 1 ps precision the shim reported each of these as an error, which voids a sign-off run. The logic now has a whole-nanosecond precision, within which the shim absorbs the step back, and none is reported. rst_n is asserted at 150 ns, after the supplies are up, because Icarus misses a reset that is already low at time zero.

Noise operating point at 85 C
-----------------------------
With the refresh off, the shifter nodes have no DC value in an operating point, and at 85 C their leakage left one with the PMOS cascode off and the output at ground, which made the noise deck read 10 uV. The noise deck keeps the refresh on, which above 1 kHz holds the cascode gates much as the shifters do, and gives the summing node its DC path through a noiseless 100 MOhm instead of 10 GOhm.

Switch leakage at the bus edge
------------------------------
With sum at -0.33 V every off NMOS on sum sees 0.33 V of gate drive and forward body bias. The first switches lost 28.5 fC at fast. The bodies of S_rst, its dummy and S_trim now sit on sum in an isolated p-well, L is 0.8 um and S_trim is deliberately weak (about 11 kOhm). This leaves 0.53 fC at fast against 0.4 fC (benches/blocks/tgate_charge.sp), which sizing alone cannot close without raising S_rst above 1.5 kOhm.

Trim DAC start-up
-----------------
With L = 20 um units the DAC took 7.8 us to settle after power-up, because 0.8 uA charges about 7 pF of unit gates. The units are now L = 10 um, which settles in 2.8 us at a unit sigma of 0.95 %.

Logic in d_cosim
----------------
With unequal adc_bridge thresholds each clock edge passed through the unknown state and Icarus counted two rising edges. The bridge now has both thresholds at vddd/2.

Comparator offset from uneven kickback
--------------------------------------
The first StrongARM tail (2/1) gave 4.7 mV of systematic offset. Its tail and drain swing kicks both inputs alike, but inn sits on about 2 pF and inp on the 47 pF load, so the kick appears as a differential input. A weak tail (0.5/2) runs the pair at low overdrive and brings it to 1.75 mV (benches/comparator.sp).

Comparator offset from its latch
--------------------------------
With 1/0.5 latch devices the 30 seeds at tt had a sigma of 5.6 mV and a worst case of 20 mV, because the latch pull-ups reach the input with a gain of only about 3. Pull-ups of 4/1 and pull-downs of 2/1 give a worst case of 9.9 mV at tt and 9.1 mV at slow, within the 15 mV that the trim budget allows.

Comparator latch balanced at the operating point
------------------------------------------------
The block deck's operating point settled with the SR latch balanced near 1.6 V, which then flipped abruptly and stopped the transient. The comparator decks start the latch from a set state with .ic.

Level-down shifter with a negative delay
----------------------------------------
A first stage on vddd tripped near 0.5 V, so the rising delay measured negative. The input inverter of lsdn now runs on vdd and trips near vdd/2.

Reset margin for the drawn OTA
------------------------------
Through the 5.4 pF shifters the gate capacitance of each output cascode lands on its mirror node (gcn on gn, gcp on dp), and with 200 um and 120 um cascodes that was the largest load on both. The reset margin at slow was 58.3 deg, too little for the layout's own capacitance on those nodes. We lowered the output mirror ratio from 7 to 6 (MNOUT 48 um, MPOUT 72 um) and narrowed the output cascodes to 72 um (N) and 120 um (P). The 6x mirror alone took the upward peak current at slow to 1.03 mA, barely over its 1 mA row, because the copy cascode MPMCAS saturates first. At 32 um it carries 1.29 mA. pm_reset now reads 64.9 deg at slow, 65.7 deg at tt and 66.5 deg at fast, settling takes 281 ns at slow, and the power deck reads 788 uW at tt, against 854 uW before (schematic, `signoff sim` of pm_reset, settle and power).

S_trim's junction at vref
-------------------------
S_trim's NMOS sat in the summing node's isolated p-well with its body on sum, so at the reset after a full-scale pixel, with sum near 2.2 V, its n+ at vref was forward biased by about 1.7 V. Its body is now at vss, outside the well. That costs leakage at the bus-edge dip, where its source goes to -0.33 V with forward body bias: the switches now lose 1.30 fC at fast against 0.53 fC before (tgate_charge deck). For the same reason S_trim keeps its 0.24/0.8 um size (about 11.8 kOhm), because its leakage at the dip scales with its conductance. A stack of two 1.5/0.8 um devices (4.1 kOhm) lost 3.2 fC at fast. The readout deck reads the full-scale pixel 1.33 mV low at fast, within 4 mV.

S_rst's drain junction in the isolated well
-------------------------------------------
With S_trim out of the well, the well still holds S_rst's NMOS and its dummy. During the reset return the charge of Cf and of the bus capacitor flows from sum to out through S_rst, so sum stands above out by the switch's voltage drop. The readout deck read up to 0.31 V of forward bias on S_rst's drain junction at out, for about 27 ns at each reset after a full-scale pixel (slow corner, schematic, before the local loops were compensated), and reads 0.27 V at slow with the OTA extracted. This is well below conduction, and nothing else in the well meets vref. Keeping the junction reverse biased would need the well switched to the lower of sum and out, which we have not built.

Half-step unit was a quarter step
---------------------------------
The half-step unit was two unit devices in series into fn, about half a unit. A code step moves one unit from fn to fp, which changes the fold current difference by two units, so that was a quarter of a code step, and the search left between -0.75 and +0.25 of a step. The unit is now one whole unit into fn. The DAC deck reads the half step as 0.25 of a code step before and 0.50 after (dac6_linearity at tt).

Refresh-off operating point from leakage
----------------------------------------
With the refresh off, the shifter nodes gcn and gcp have no DC path but the switches' leakage. The operating point of pm_reset converged only through ngspice's transient fallback, and to the leakage balance (gcn 0.88 V, gcp 2.29 V at slow) instead of what the refresh leaves (1.24 V and 1.81 V). The deck now holds both nodes at their refresh-on levels through 1 MH, which is a short at DC and an open at every frequency of the loop probe. The operating point converges directly.

Local loops with little margin
------------------------------
Broken at their high-impedance nodes (local_loops bench), three of the four local loops had little margin on the schematic at tt: the N cell 25 deg and the P cell 18 deg, both crossing near 65 MHz, and the P fold 20 deg at 184 MHz. The N fold had 61 deg, because gn carries the NMOS output device and its shifter. A 2 fC kick into w_p rang at 72 MHz with a damping factor of 0.13.

Each cell's loop crosses where its common source node s_n or s_p, with the wells of two 120 um input devices, adds its pole. Making CNLOOP and CPLOOP four times larger gave 60 deg, but the cell's loop then crossed at 22 MHz, and pm_reset at slow fell from 64.0 to 57.2 deg. The cell doubles the OTA's transconductance only inside its loop's bandwidth, so a slow local loop puts a pole-zero pair under the main crossover. A series rhigh in the compensation branch adds a zero instead. With 45 kOhm and the 5 x 5 um capacitor the cells had 47 and 41 deg, and 100 kOhm lifted the crossover past the s node's pole (12 and 23 deg). We chose 7 x 7 um with 30 kOhm: 72 and 67 deg at tt near 46 MHz, for 2 deg of reset margin.

The P fold's follower loop crosses at gm of the sink over the small gate capacitance on gp, far above the pole of the fold node fp, which carries the input device's drain and the trim DAC. Twice the feed current moved that pole only to 26 deg and costs power on both sides. A 10 x 10 um capacitor from gp to vss brings the crossover to 82 MHz with 55 deg and costs 1 deg of reset margin, while 6 x 6 um gave only 35 deg. The four margins are now 72, 70, 65 and 55 deg at tt and 61, 59, 66 and 52 deg at fast (schematic, `signoff sim` of local_loops), and pm_reset reads 60.7 deg at slow.

Loop probe read the first run of the deck
-----------------------------------------
The probe's control lines named the first AC run as ac1, so a deck that probes twice (pm_reset, refresh on and then off) combined the second case with the first case's vectors. pm_reset's refresh-off figure was the refresh-on loop with one run swapped, which is why both read within 0.1 deg. The probe now keeps the name of its own first plot, and a test probes two loops of 51.9 and 84.9 deg in one deck. pm_reset with the refresh off now reads 0.7 to 0.9 deg below refresh on.

Power deck stalled in one mismatch sample
-----------------------------------------
Over 30 seeds at tt, the power deck stopped at one seed 35 ns into the supply ramp with a timestep too small in the isolated p-well's diode. A 1 TOhm shunt on every node (`rshunt`) carries that seed through and adds under 1 nA to the supply current. It stays out of the readout and trim decks, where 0.5 pA on the summing node would move a pixel by 0.4 mV.

N fold booster cycles while slewing
-----------------------------------
The internal nodes of the settle deck at slow with the extracted OTA show that the N fold node fn cycles three times between 0.2 V and 1.3 V, about 12 ns a cycle, in the first 30 ns of the reset after a full-scale pixel. The booster wakes when fn rises above about 0.6 V and charges gn in one step, fn falls below its threshold and the booster stops, and fn rises again. gn still rises monotonically, out falls smoothly, and the reset return meets its budget (191 ns at slow). We have not changed the booster, whose detector has no hysteresis and no filter. The cycling is a large-signal effect, which the local_loops bench does not see because the booster is off at the operating point.

Model fitted while the reference was still charging
---------------------------------------------------
The first run of the model bench at tt read a residual offset of 6.6 mV and a pedestal of 10 mV, because the bench's reference filter (50 Ohm and 10 nF) was still charging 2 us after power-up, when the first pixel starts, and the chord gains picked up its drift on the summing node. The filter now starts charged in the model bench's fixture, and the same run reads 0.23 mV and 0.5 mV, close to what the readout deck reads after its 18 us power-up.

Model's offset fell with the code
---------------------------------
The model's residual offset fell as the code rose, while in the circuit a higher code raises out in trim and the sequencer clears a bit when out ends above vref. Around the sequencer the model's search therefore ran to an end of the range, and the logic bench counted 332 failed checks. The residual offset now rises with the code, so that the offset that trims to code c is (32 - c) steps, and the logic bench passes with none failed. The model bench, which holds the code at 32, was not affected.

Model's charge balance did not converge
---------------------------------------
The model first solved its charge balance by fixed-point iteration in six passes. With a gain table that falls steeply toward the top of the range (a test case that falls from 1e6 to 1000 over the top volt) the iteration oscillates, and after six passes the full-scale output was still 124 uV off the solution. The balance is now solved by bisection to well below a microvolt.

Chord gain at the bottom of the range
-------------------------------------
The model bench reads the OTA's chord gain from the staircase at each corner. At fast it is only about 550 over the first 0.2 V above vref, where the NMOS output device and its cascode share 0.5 V, and it rises to 2900 at full scale. That bend is most of the INL, 0.032 % at fast and 0.015 % at tt (model bench, extracted OTA), against 0.05 %. A bias-bank slip that lowers the NMOS cascode reference (the planted fault in its triode device) takes it to 0.13 % at tt.

Clock corners set the whole-chip decks' time step
-------------------------------------------------
The whole-chip decks drove clk from a pulse source with 1 ns edges. Each of its four corners a clock is a breakpoint, after which ngspice restarts with a small step, so a trim run took 17984 time points for 16.7 us, most of them at clock edges that only the logic sees. The clock is now a 20 MHz sine that crosses vddd/2 at the same time, which the logic's input bridge squares. The trim deck at tt (nominal, schematic leaf cells, extracted OTA) then takes 11022 points and 146 s instead of 194 s of CPU time, and reads the same figures within 1 uV (offset after trim 0.038 mV, before trim 0.524 mV, code 31).

S_trim's gate follows sum when it is off
----------------------------------------
With its body at vss, S_trim's NMOS had its gate at vss while its source followed sum to -0.33 V at the bus edge, so it lost about 0.8 fC of the 1.30 fC at fast. Its gate is now driven from trim through a small PMOS when S_trim is on and tied to sum through a small NMOS when it is off (MTGP and MTGN, both gated by trim_b), so at the dip it has no gate drive at all. Its size and on resistance are unchanged, and the tgate_charge deck reads 0.49 fC at fast (schematic). The rest is S_rst's NMOS, which cannot be treated the same way, because its gate moves on every pixel (attempts at DR9's budget, doc/attempts/dr9_leakage.rst).

Comparator deck with a longer step
----------------------------------
Letting the comparator deck's step grow to 2 ns between clock edges halved its run time and moved three seeds at tt by at most one bisection step. Over the 60 seeds of a CI run, though, three runs at tt stopped with a timestep too small on the clock input of its level shifter, so the deck is back to a step of at most 0.2 ns, which has run every seed so far.

One fixture and one timing for the decks
----------------------------------------
Every whole-chip and core deck now takes its supplies, bias current, reference, pixel capacitor and load from benches/fixture.inc, and every pixel time from benches/timing.inc, whose clock numbers tests/timing_test.sh holds to the sequencer's localparams and its clock to the flow's constraint. Each supply has a dc value and a PWL, and this ngspice takes the dc value for .op, .ac and .noise and the PWL from zero in a transient with uic (checked by a run). The figures at tt (schematic leaf cells, extracted OTA) are the same as before to the digits that signoff prints, with one exception: startup reads 1.064 mV instead of 1.059 mV. That move is the solver's alone. In a copy of the same run with the load capacitor moved after the gribuf instance, as the deck used to list it, it reads 1.059 mV again. A 0 V source in series with the load, as the settle deck had for the load current, moved the trim deck's residual from 0.0323 to 0.0367 mV in the same way, so the fixture has the bare capacitor and the settle deck reads its current as @cload[i].

The trim deck now runs to 18.35 us instead of 16.7 us, because it must see ready. Run side by side with the old deck, it took 119 s against 116 s.

Loop and noise benches on the real core
---------------------------------------
pm_reset, pm_integrate, noise and local_loops now simulate gribuf_core itself, with its level shifters, driven from vddd-level sources (benches/core_inputs.inc). The loop probe breaks the main loop at the OTA's inverting input in a copy of the core that make builds from spice/gribuf_core.spice, and the local loops break the OTA inside another such copy. Both fail when the OTA's line is not found as it is written. At tt the shifters move pm_reset from 60.994 to 60.995 deg, pm_integrate from 81.417 to 81.422 deg and the local loops by at most 0.01 deg. The noise deck with the 100 MOhm DC path reads 162.93 uV on the real core, as it did on the copy.

The summing node's DC path is now 1 MH from sum to out in the noise, pm_integrate and local-loop decks, as the shifter hold already used. The integrating noise rises from 96.65 to 96.99 uV and the estimate from 162.93 to 163.13 uV at tt and 85 C, because the resistor no longer shunts Cf at the bottom of the band.

The real core doubles the devices in each operating point, and every one of these decks needs gmin stepping. Run side by side with the old decks, pm_reset takes 20 s against 12 s, pm_integrate 8 s against 6 s, noise 8 s against 4 s and local_loops 92 s against 56 s. KLU took about a quarter off, but it reports a singular matrix on the first try of the operating point, which the local-loop and model benches treat as a failed run, so the decks keep the sparse solver.

Checks that a stopped search and a wider band fail
--------------------------------------------------
The trim deck fails unless it sees six comparator clocks and then ready (benches/trim.ctl), and the readout and startup decks fail unless ready rises before the first bus edge (benches/pixel_error.ctl). Each figure of these files uses the gate's measures, so a run without them prints no figure and ends with an ngspice error. We ran a copy of the trim deck with rst_n held low, so that the sequencer never leaves power-up, once through `signoff sim` at tt on a configuration under build/scratch. The log held "Error: measure t_search when(WHEN) : out of interval", and signoff printed "trim tt: the measure t_search, t_ready found nothing, and other figures rest on it" and exited with 1. The same run reads the output 6.11 mV above vref at the end, the untrimmed offset at code 32.

We also ran tests/measure_test.sh once on a copy of benches/settle.ctl with its band at 2 mV (0.1% of the step) instead of 1 mV. The settling test failed with "t_settle_ns = 3.251650e+02, want 357.74", and the other 35 tests passed, since the reset return has its own band. Neither copy is kept.

Wire loads between blocks
-------------------------
Only the OTA is drawn, so the nets between blocks carry estimated loads in spice/gribuf_core.spice, and each cell that is still a schematic carries its own internal estimates in spice/loads/, which the netlist rule puts inside the cell's subcircuit. A cell's file goes once the cell is drawn, and the core's estimates go once the core is drawn. Every estimate is a run length times 0.1 fF/um, an assumed figure for a minimum-width lower metal line with neighbours on both sides, not one taken from an extraction. For scale, the OTA's extraction puts 4 to 77 fF of wiring on each of its signal nets in a cell about 140 um across (664 fF in all).

The run lengths come from this sketch of the core (not drawn, sizes in um):

.. code-block:: text

   +-- logic (85 x 85) --+-- drivers and shifter row (12 lsup, 2 lsdn, 280 x 12) ---------+
   |                     |   80 um from the drivers to the shifters                        |
   +------+--------------+-----------+--------+-----------------------------------------+
   | bias | OTA (140 x 140)          | Cf     | tgate (50 x 40), 150 um from the        |
   | 60 x |                          | 40x40  | shifters; strongarm (40 x 40) by out    |
   | 80   +--------------------------+--------+-----------------------------------------+
   |      | dac6 (90 x 70), 60 um under the folds, 200 um from the shifter row          |
   +------+-----------------------------------------------------------------------------+

The bias bank sits on the OTA's left edge (80 um to the OTA's bias inputs, 100 um to the DAC's reference), the switches and the feedback capacitor on its right next to out and sum, and the DAC under the fold devices. The shifted code lines run past the OTA to the DAC, which makes them the longest (200 um, 20 fF). Within the cells the estimates follow the same rule: the DAC's gate line across its 72 units (20 fF) and each bit's tail in proportion to its units, the bias bank's input mirror gate along its rows (10 fF), a few fF for the switches, the comparator and the shifters, with each differential pair of nodes in the comparator loaded alike.

The kit's sg13g2_buf_1 drives each level shifter. It stands for the sequencer's output cell and is placed in the core, so that every deck that drives the core, from sources or through the logic's bridges, sees a real edge and a real driver. The decision cmp is loaded by one more sg13g2_buf_1 input in the top cell, for the logic's input pin.

Standard-cell logic in the power deck
-------------------------------------
The logic's 1700 transistors make every time step about eight times as long even while it is idle, so one code run of the power deck took 320 s instead of 38 s with the logic in it and its clock stopped. Clocked through all three runs the deck would take well over an hour (worked out, not run). The deck therefore instantiates the logic only in a short run of its own (logic=1), clocks it for 8 clocks after the sequencer starts, and adds its share to the core's figure. Its run time at tt went from 135 s to 293 s. Over 16 clocks the share reads 0.4 % higher and the deck takes 371 s.

Clocked logic on transistors was hard on the solver. With the deck's 2 ns maximum step, runs stopped with a timestep too small on a rising clock edge at tt, whether the clock was the sine of the whole-chip decks or a pulse, and on a clock edge in the supply ramp at slow, where every node of the logic sat near half supply. The logic's run now holds its step to 0.5 ns and starts the clock after the ramp, and it has run through at tt, slow and fast. The trapezoidal method also ran through at tt but read 5 % higher, so we kept gear. reltol is eased to 1e-3 in this run only, which saves about 40 % of its time and moves the share by 0.3 %.

Trim deck stopped before ready
------------------------------
The first sign-off run with the search gate void 3 of 60 trim runs (tt seeds 23 and 27, slow seed 23), because the deck stopped 25 ns after ready's clock edge and ready crossed mid-rail only at 18.351 us in those seeds (seed 23 at tt, rerun by hand on signoff's generated deck with a later stop). The deck's 25 ns steps let the logic's output land up to 26 ns after its edge. The deck now runs two clocks past ready, and the CI run that followed read all 60 seeds.

No operating point for a core beside the DAC
--------------------------------------------
The DAC deck first took its folding-node levels from an operating point of a core placed beside the DAC. Gmin and source stepping both failed, and the transient fallback left the DC sweeps without a solution. The core now reaches its reset levels in a 6 us transient from discharged nodes, and its supplies are zero at DC, so that the sweeps see it off.

Time step of the whole-chip decks
---------------------------------
The benches took 236 CPU-minutes in the CI run before this change, against a budget of 180, and the 60 trim runs took 163 s each of it. ngspice lowers trtol from 7 to 1 for the whole circuit as soon as a deck holds an XSPICE device, and the logic's d_cosim and bridges are such devices, so every whole-chip deck ran its analog part on a time step control seven times tighter than every other deck of the project. benches/chip.inc now sets xtrtol=7 in a control block of its own, which runs before the deck's own and keeps the default. We compared both settings through `signoff sim` with the OTA extracted, each deck at each of its corners (8 runs at once on 8 cores).

.. list-table::
   :header-rows: 1

   * - Deck
     - Runs
     - Time points
     - Run time
     - Largest change of a figure
   * - trim
     - 30 seeds at tt and at slow
     - 12700 to 7100 a run
     - 10158 s to 5739 s in all
     - code unchanged in 59 seeds; offset after trim 0.03 mV; offset before trim 1.3 uV
   * - readout
     - tt, slow, fast
     - 28500 to 21200
     - 249 s to 189 s at tt
     - pixel error 11 uV (fast, 1.424 to 1.435 mV)
   * - startup
     - tt, slow, fast
     - 24800 to 18500
     - 220 s to 147 s at tt
     - pixel error 11 uV (slow, 0.846 to 0.835 mV)

One trim seed (tt, seed 8) ends one code higher, at 19 instead of 18, and its trimmed offset reads 0.145 mV instead of 0.308 mV. Its last decision was a near tie, with the output 0.24 mV from vref at the decision before and 0.82 mV after, which is under 25 uV at the input with the decision gain of about 35. Either code is a correct outcome of the search. The worst trimmed offset over the 60 seeds is 0.302 mV instead of 0.308 mV, and the least code margin stays 18.

We also read the waveforms of one readout run at slow with the OTA extracted in both settings (a copy of benches/blocks/readout_wave.sp that saves out, sum, fn, fp, gn, gcn, gcp and S_rst's gate, run through `signoff sim` on benches/blocks_drawn.toml, outside CI). The two sets of curves lie on each other, including the folding nodes' cycles at each reset after a bright pixel. What differs is when the switch edges land. The logic's input bridge sees the sine clock only at the analog time points, so S_rst's gate switches 2.2 to 5.8 ns after its clock edge with trtol at 1 and 2.5 to 5.9 ns with 7, up to 1.6 ns apart in one edge. The curves after an edge move with it, which gives point differences of up to 0.65 V on fn during its cycles, but their shapes, levels and settled values do not change. Every measurement samples at least 5 ns before a clock edge, so no figure depends on that spread.

We also tried KLU on the settle and power decks, which use the sparse solver. The settle deck ran 9 % faster with the same figures, which is not worth a change. The power deck, whose logic run holds the flow's netlist on transistors, had not finished after 11 minutes at any corner with KLU, against about 5 minutes with the sparse solver, so we stopped it and both decks keep the sparse solver.

The build ran the flow script whole for the power deck's netlist, with its KLayout DRC and its timing at both corners, which only the flow bench reads. `flow/run.sh size` now stops after the stock flow and prints the logic's area and cell count, and `make all` takes 78 s instead of 147 s. The netlist and its SPICE conversion are the same files to the byte.

In the clean-clone CI run that followed, the benches took 152 CPU-minutes and the whole of .ci/run took 1598 s on 8 cores, against 2429 s before.

Output stage with a quiescent current of its own
------------------------------------------------
The power deck read 811 uW at tt against the stretch limit of 600 uW, and three attempts inside the old scheme are recorded in doc/attempts/power_stretch.rst. The output devices carried six times their fold sink's current, and each sink carried its signal device's 12.3 uA, the fold feed's 4.35 uA and the DAC's share (3.15 uA at code 32), so 19.8 uA became 119 uA in the output branch and 20 uA in the P mirror. Only the signal device's current sets the transconductance.

We now take a fixed current off each folding node with an NMOS offset sink (MNOFF on fn, MPOFF on fp), eight units of 2/2 um mirrored from one diode unit (MOFFDIODE), which one vbp unit (MOFFREF) feeds with 1.5 uA. The offset sinks have a high output resistance, so every change of the signal current still flows into the fold sink, the output mirror's input, and on to the output device six times larger. The loop's transconductance is what it was, and so are the crossover and the reset return. The quiescent point moves: the fold sink keeps what is left after the offset sink, and since both currents are copies of the same vbp unit, the output's quiescent current follows the cells over corners. The operating point of the reset loop at tt (schematic):

.. list-table::
   :header-rows: 1

   * - Branch
     - Before (uA)
     - Now (uA)
   * - Into each folding node: signal device, feed, DAC share
     - 19.8
     - 19.8
   * - Offset sink
     - none
     - 11.5
   * - Fold sink and P mirror input
     - 19.8
     - 8.4
   * - Output branch, 6 x the sink
     - 119
     - 49.7
   * - Offset reference
     - none
     - 1.5

The supply saves about 6 x 11.5 + 11.5 - 1.5 = 79 uA, or 261 uW at 3.3 V, so the hand estimate is 811 - 261 = 550 uW with the logic, before the bias change below.

The fold sink runs at 8.4 uA instead of 19.8 uA, and in moderate inversion its transconductance falls by about half. The poles at gn and dp are that transconductance over the gate capacitance of the output device (and of the output cascode, through the shifter), so the gate capacitance had to fall too. The six mirror devices (MNSINK, MNOUT, MPSINK, MPMIRROR, MPODIODE, MPOUT) keep their W/L at L = 0.7 um instead of 1 um, which takes half off their gate area, and the output cascodes are narrower (MNOCAS 24 um instead of 72 um, MPOCAS 50 um instead of 120 um), since they carry 50 uA instead of 119 uA. Shorter mirrors raise the flicker noise that the fold sinks pass on six times, and a narrower MPOCAS lowers the upward peak. The steps, each on the schematic at the corner named:

.. list-table::
   :header-rows: 1

   * - Mirror L, MNOCAS, MPOCAS
     - pm_reset (slow)
     - noise (tt, 85 C)
     - Upward peak (ss, 85 C, 3.0 V)
   * - 1 um, 72 um, 120 um
     - 53.9 deg
     - 161.9 uV
     -
   * - 0.5 um, 72 um, 120 um
     - 60.3 deg
     - 166.4 uV
     -
   * - 0.75 um, 36 um, 60 um
     - 60.5 deg
     - 162.1 uV
     - 1.10 mA
   * - 0.7 um, 24 um, 40 um
     - 62.0 deg
     - 159.6 uV
     - 0.98 mA
   * - 0.7 um, 24 um, 50 um (kept)
     - 62.3 deg
     - 160.3 uV
     - 1.07 mA

The 0.75 um version lost 1.7 deg of reset margin to the drawn wiring (58.8 deg at slow, extracted), which is why we went on. The copy cascode MPMCAS, which also limits the upward peak (Design notes, "Reset margin for the drawn OTA"), is 48 um instead of 32 um.

Headroom at 3.0 V: the offset sinks sit on the folding nodes, which the fold cascodes hold at 0.31 V at tt and 0.35 V at ss, 85 C and 3.0 V, against a saturation voltage of 0.18 and 0.21 V. The NMOS output cascode at the reset level (out at 0.5 V) has about 0.2 V across it, near its saturation voltage, as it had before. That is the bottom of the output range, which the model bench's chord gain and INL cover.

Noise: the offset sinks add current noise on the folding nodes, but the fold sinks, which carried 19.8 uA and now 8.4 uA, add less, and the estimate falls from 163.1 to 160.3 uV at tt and 85 C on the schematic.

While the output slews, the fold sink on the idle side now turns fully off. Before, it kept the feed and the DAC's share (about 7.5 uA), and now the offset sink takes more than that. On the step up gn falls to about 0.1 V, and on the reset return gp does, and the offset sink on that side drops into triode for a few tens of nanoseconds. The peaks are a little lower for it (at ss, 85 C and 3.0 V, 1.10 against 1.17 mA up and 2.66 against 2.95 mA down, from runs of the first offset-sink sizes and of the old sizes rebuilt beside them in the design review), and every row still holds.

Refresh reference too weak
--------------------------
With the new stage the output at ss, 85 C and 3.0 V was within 0.5 mV some 235 ns into the reset, but the refresh then moved it by 0.6 mV, and the settle deck's last crossing of the band came at 314 ns. The refresh was not doing its job. Each time its switches close, the vcpr line, which only a 2.5 uA NMOS source pulls down against a PMOS replica, is pulled up by 44 to 48 mV, and vcnr by 6 mV, so a 50 ns refresh moved gcp by less than a millivolt while gcp sat 89 mV above the unloaded vcpr. Even the 4 us of continuous refresh at power-up left gcp tens of millivolts high, and each later refresh stepped gcp and, through the shifter, dp, which the loop then had to follow. The vcpr replica now runs at 5 uA (MPCASSINK, MPCASCAS, MPCASREP and MPCASTRI twice as wide, same length), which costs 2.5 uA. At ss, 85 C and 3.0 V the return then ends at 234 ns on the schematic and 239 ns with the OTA extracted, before the refresh starts. Four times the current gave the same return within 1 ns.

With that, the plan's rule holds again: the output is back within 0.5 mV before the refresh starts, at every corner and crossing. The reset_return row now holds the settle deck's figure to 250 ns instead of printing it against the plan's 300 ns.

The folding nodes still cycle while the output slews, as they did with the old stage: fn peaks at 1.1 to 1.2 V in the reset after the full-scale step and fp at 1.0 to 1.2 V, and gcn, which follows gn through its shifter, reaches 2.8 to 3.1 V. We read the settle deck's nodes at each crossing with the OTA extracted (a copy of benches/settle.sp that also saves fn, fp, gn, gcn, gcp and dp, run through `signoff sim` on benches/blocks_drawn.toml), 1 ns before the refresh starts against 340 ns into the reset, after the refresh:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reset return
     - gcn
     - gcp
     - gn
     - dp
   * - ss, 85 C, 3.0 V
     - 239 ns
     - -2.24 mV
     - -1.74 mV
     - -1.47 mV
     - -3.27 mV
   * - ff, 85 C, 3.0 V
     - 206 ns
     - -0.10 mV
     - +0.75 mV
     - +0.41 mV
     - +0.22 mV
   * - ff, 0 C, 3.6 V
     - 160 ns
     - -0.38 mV
     - +0.41 mV
     - +0.11 mV
     - +0.02 mV
   * - ss, 27 C, passives bcs
     - 187 ns
     - -0.32 mV
     - +0.48 mV
     - +0.16 mV
     - +0.01 mV
   * - ff, 27 C, passives wcs
     - 187 ns
     - -0.48 mV
     - +0.72 mV
     - +0.13 mV
     - +0.01 mV

At every crossing the output is back and the cascode gates are within a few millivolts of their refreshed level when the refresh starts. At ss, 85 C and 3.0 V the remaining 2 to 3 mV on the gates and on dp are the last of the return.

Trim DAC step over temperature
------------------------------
The DAC's unit current was a fixed copy of the bench current, while the input pair's transconductance falls as the die warms, so the step grew from 406 to 491 uV between 0 and 85 C at tt and a seed trimmed far from mid-code drifted by up to 0.7 mV (30 seeds at tt, drawn OTA of the old output stage). The input pair runs at 12 uA in moderate inversion, and its transconductance relative to 27 C is 1.070 at 0 C and 0.871 at 85 C, about -2300 ppm/K.

The DAC's reference now comes from a mirror with rhigh (0.5/49 um) in its input's source and rppd (five legs of 0.5/114 um) in its output's source, fed by one vbp unit. With enough degeneration a mirror copies the ratio of its source resistors, and rhigh over rppd goes 1.068 at 0 C and 0.864 at 85 C. The devices are wide enough to run near weak inversion, so that gm R is about 5 and the copy follows some 84 % of the ratio's change: +5.7 % at 0 C and -11.4 % at 85 C by hand, +6.0 % and -11.6 % simulated (855, 806 and 713 nA). The step at tt is then 428, 432 and 439 uV at 0, 27 and 85 C, and the DAC's current at 27 C is what it was. The reference costs one more vbp unit, about 1.8 uA.

The resistors' own process spread now enters the step: 490 uV at slow and 367 uV at fast (27 C), against 438 and 425 uV before. The trim rows are held at tt and slow, where the range grows. At fast and 85 C the range is about +-12 mV (signoff/pending, sb12_trim_range).

The drift deck (benches/trim_drift.sp) runs the search at 27 C with the logic. Icarus cannot start again within one ngspice run, so the deck then holds the code lines at the code found through a model picked by a parameter (benches/held_logic.py writes one for each code), and reads the offset in one operating point each at 27, 0 and 85 C, with the core in reset and the refresh on. Only that model line changes between the runs, so every instance and its mismatch draw stay the same. The operating points read 0.06 to 0.11 mV above the search's own transient, the same in every seed, which the refresh held on accounts for, and without mismatch the drift from operating points and from transients agrees within 0.03 mV.

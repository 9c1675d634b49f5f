Switch leakage at the bus-edge dip (DR9)
========================================

At a pixel's bus edge the summing node dips to about -0.33 V for up to 50 ns, and every off NMOS on sum then has 0.33 V of gate drive. The plan holds the charge lost in that dip to 0.4 fC at the fast corner (design review, finding DR9), and the tgate_charge block deck reads 1.30 fC there. Attempt 1 is kept in the design and leaves 0.49 fC at fast (0.48 fC at the crossing of fast process, 85 C and 3.0 V). Attempt 2 reads 0.39 fC at fast and breaks none of the rows at the three corners, but at the crossing of slow process, 85 C and 3.0 V its reset return ends 318 ns into reset, after the refresh starts, so it was not kept. Attempt 3 reads 0.31 fC, the best figure, but its reset return ends after the refresh starts even at the slow corner.

Every run is one `signoff sim` with `-j 1` in a scratch copy of the tree, one copy for each attempt and one for the design as built. Only the switch cell's schematic (tgate) was changed, so every whole-buffer run has the OTA as its extracted layout and the other blocks as their schematics. The tgate_charge and tgate_ron decks hold the switch cell alone, on its schematic. The trim deck was run on its nominal sample (`--samples 0`) at tt and slow, in place of the 30 seeds of offset_trimmed.

As built
--------

.. list-table::
   :header-rows: 1

   * - Figure
     - Run (corner)
     - Value
   * - q_leak_fc
     - tgate_charge (fast), schematic switches
     - 1.30 fC
   * - q_leak_fc
     - tgate_charge (fast_hot_low), schematic switches
     - 1.29 fC
   * - offset_mv, excursion_mv
     - trim (tt), extracted OTA
     - 0.039 mV, -6.45 mV
   * - offset_mv, excursion_mv
     - trim (slow), extracted OTA
     - 0.099 mV, 12.24 mV
   * - err_mv, well_forward_mv
     - readout (tt), extracted OTA
     - 1.058 mV, 236.7 mV
   * - err_mv, well_forward_mv
     - readout (fast), extracted OTA
     - 1.576 mV, 226.5 mV
   * - pm_deg
     - pm_reset (slow), extracted OTA
     - 60.19 deg
   * - t_return_ns
     - settle (slow and fast), extracted OTA
     - 191.0 ns, 198.8 ns
   * - ron_rst_ohm, ron_trim_ohm
     - tgate_ron (slow), schematic switches
     - 1234 Ohm, 12761 Ohm

::

   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/base_tc_fast -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast_hot_low --out build/att/tc_fast_hot_low -j 1
   signoff sim signoff/gribuf.toml trim --corner tt --samples 0 --out build/att/base_trim_tt -j 1
   signoff sim signoff/gribuf.toml trim --corner slow --samples 0 --out build/att/base_trim_slow -j 1
   signoff sim signoff/gribuf.toml readout --corner tt --out build/att/base_readout_tt -j 1
   signoff sim signoff/gribuf.toml readout --corner fast --out build/att/base_readout_fast -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/base_pm_reset_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner slow --out build/att/base_settle_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner fast --out build/att/base_settle_fast -j 1
   signoff sim benches/blocks.toml tgate_ron --corner slow --out build/att/x_ron_slow -j 1

Before the attempts we split the 1.30 fC with tgate_charge runs at fast on resized copies of the switch cell (schematic switches, `signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/x_NAME -j 1`). Lengthening S_trim's NMOS (MTN) to 40 um leaves 0.51 fC, and narrowing S_rst's NMOS (MRN) to 0.24 um as well leaves 0.10 fC. S_trim therefore loses about 0.80 fC and S_rst about 0.41 fC, both in the high case with out at 2.5 V, and the junctions and the other switches about 0.10 fC. S_trim's share falls more slowly than its conductance (0.51 fC at 1.6 um, 0.34 fC at 3.2 um and 0.12 fC at 8 um). The trim decision gain would fall with that conductance, so lengthening MTN was not taken as an attempt.

Attempt 1: S_trim's gate held at sum when off
---------------------------------------------

S_trim's NMOS leaks because its gate sits at vss while its source follows sum down to -0.33 V, with forward body bias from its body at vss. We left MTN at 0.24/0.8 um and drove its gate from a small inverter whose low rail is sum: MTGP (0.3/0.4 um) from trim to the new net trim_gate, and MTGN (0.3/0.45 um) from trim_gate to sum, both gated by trim_b. When S_trim is on, trim_gate is at vdd as before. When it is off, trim_gate follows sum, so MTN has no gate drive at the dip. MTGP's source is on trim (0 V when off) rather than on vdd, so that its off current cannot reach sum. MTN and MTGN have their bodies at vss outside the isolated well, so no junction of the well meets vref.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run (corner)
     - Value
   * - q_leak_fc (high, low case)
     - tgate_charge (fast), schematic switches
     - 0.490 fC (0.338 fC)
   * - ron_trim_ohm
     - tgate_ron (slow), schematic switches
     - 12761 Ohm
   * - offset_mv, excursion_mv
     - trim (tt), extracted OTA
     - 0.039 mV, -6.81 mV
   * - offset_mv, excursion_mv
     - trim (slow), extracted OTA
     - 0.099 mV, 11.93 mV
   * - err_mv, well_forward_mv
     - readout (tt), extracted OTA
     - 1.057 mV, 233.2 mV
   * - err_mv, well_forward_mv
     - readout (fast), extracted OTA
     - 1.571 mV, 222.9 mV
   * - pm_deg
     - pm_reset (slow), extracted OTA
     - 60.19 deg

::

   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/tc_fast -j 1
   signoff sim benches/blocks.toml tgate_ron --corner slow --out build/att/ron_slow -j 1
   signoff sim signoff/gribuf.toml trim --corner tt --samples 0 --out build/att/trim_tt -j 1
   signoff sim signoff/gribuf.toml trim --corner slow --samples 0 --out build/att/trim_slow -j 1
   signoff sim signoff/gribuf.toml readout --corner tt --out build/att/readout_tt -j 1
   signoff sim signoff/gribuf.toml readout --corner fast --out build/att/readout_fast -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/pm_reset_slow -j 1

S_trim's share is gone (0.49 fC against 0.51 fC with MTN at 40 um), and its on resistance and the trim figures are unchanged. The excursion moves by about 0.3 mV because trim_gate now discharges into sum when S_trim opens at the decision. That is about 2 % of the comparator's 15 mV offset budget. What is left is S_rst's NMOS and the junctions, so the item is not met.

Attempt 2: attempt 1 with a narrower S_rst NMOS
-----------------------------------------------

S_rst's NMOS sits in the isolated well with its body on sum, so it has no body effect at the dip but still has 0.33 V of gate drive, and it loses about 0.41 fC. A sweep of MRN at fixed W/L (1.8/0.6, 2.4/0.8 and 3.0/1.0 um, with the dummy scaled alike) gave 0.65, 0.49 and 0.52 fC with attempt 1's S_trim (tgate_charge at fast, schematic switches), so L = 0.8 um already gives the least leakage for a given conductance, and only a weaker switch leaks less. We kept L and narrowed MRN from 2.4 um to 1.6 um, and scaled its dummy MRDN from 1.28 um to 0.85 um to keep the charge split (q_rst_fc -0.49 fC against -0.52 fC). The PMOS half of S_rst is unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run (corner)
     - Value
   * - q_leak_fc (high, low case)
     - tgate_charge (fast), schematic switches
     - **0.390 fC** (0.269 fC)
   * - q_leak_fc
     - tgate_charge (fast_hot_low), schematic switches
     - 0.383 fC
   * - ron_rst_ohm
     - tgate_ron (slow), schematic switches
     - 1866 Ohm
   * - offset_mv, excursion_mv
     - trim (tt), extracted OTA
     - 0.047 mV, -6.88 mV
   * - offset_mv, excursion_mv
     - trim (slow), extracted OTA
     - 0.088 mV, 11.84 mV
   * - err_mv, well_forward_mv
     - readout (tt), extracted OTA
     - 0.915 mV, 317.2 mV
   * - err_mv, well_forward_mv
     - readout (fast), extracted OTA
     - 1.404 mV, 304.3 mV
   * - err_mv, well_forward_mv
     - readout (slow), extracted OTA
     - 0.811 mV, 350.8 mV
   * - pm_deg
     - pm_reset (slow), extracted OTA
     - 57.90 deg
   * - t_return_ns, t_settle_ns
     - settle (slow), extracted OTA
     - 235.7 ns, 253.8 ns
   * - t_return_ns, t_settle_ns
     - settle (fast), extracted OTA
     - 235.9 ns, 281.6 ns

::

   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/tc_fast -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast_hot_low --out build/att/tc_fast_hot_low -j 1
   signoff sim benches/blocks.toml tgate_ron --corner slow --out build/att/ron_slow -j 1
   signoff sim signoff/gribuf.toml trim --corner tt --samples 0 --out build/att/trim_tt -j 1
   signoff sim signoff/gribuf.toml trim --corner slow --samples 0 --out build/att/trim_slow -j 1
   signoff sim signoff/gribuf.toml readout --corner tt --out build/att/readout_tt -j 1
   signoff sim signoff/gribuf.toml readout --corner fast --out build/att/readout_fast -j 1
   signoff sim signoff/gribuf.toml readout --corner slow --out build/att/readout_slow -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/pm_reset_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner slow --out build/att/settle_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner fast --out build/att/settle_fast -j 1

**Attempt 2 meets dr9_leakage (0.390 fC at fast, schematic switches) and breaks none of the rows we checked.** The nominal trim, readout at tt and fast, pm_reset and the settle rows all hold, and no junction of the well meets vref. The margin is only 0.01 fC, and the change was not applied, because it costs the following:

* S_rst's on resistance rises by half (1234 to 1866 Ohm at slow), and pm_reset at slow falls from 60.2 to 57.9 deg.
* The reset return takes 236 ns at slow and fast instead of 191 and 199 ns. It still ends before the refresh starts 250 ns into reset (design review, DR1), but with 14 ns to spare instead of about 50 ns.
* The reset current through S_rst raises the forward bias on its drain junction at out, which is still open from AS1, from 237 to 317 mV at tt, and to 351 mV at slow, where the design review gives 0.27 V as built.

The 30 seeds of offset_trimmed were not run. S_trim's conductance is unchanged, so we expect the trim decision gain to be unchanged too.

The reset return was then run at the crossing of slow process, 85 C and 3.0 V, where the design as built takes 233 ns (corners record), as `signoff sim benches/blocks.toml settle --corner slow_hot_low --out build/att/a2_settle_shl -j 1` on the schematic. It reads 318 ns, so the refresh in clock 5, 250 ns into reset, would store a shifter level from an output that is still moving. Attempt 2 was not kept for that reason.

Attempt 3: attempt 1 with a longer and narrower S_rst NMOS
----------------------------------------------------------

To get margin on the item we weakened S_rst further. MRN is 1.5/1.0 um (W/L 1.5 against 3.0 as built) and its dummy MRDN is 0.8/1.0 um. Everything else is as in attempt 1.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run (corner)
     - Value
   * - q_leak_fc (high, low case)
     - tgate_charge (fast), schematic switches
     - **0.313 fC** (0.241 fC)
   * - q_leak_fc
     - tgate_charge (fast_hot_low), schematic switches
     - 0.307 fC
   * - q_rst_fc
     - tgate_charge (fast), schematic switches
     - -0.60 fC
   * - ron_rst_ohm
     - tgate_ron (slow), schematic switches
     - 2519 Ohm
   * - offset_mv, excursion_mv
     - trim (tt), extracted OTA
     - 0.050 mV, -6.84 mV
   * - offset_mv, excursion_mv
     - trim (slow), extracted OTA
     - 0.083 mV, 11.88 mV
   * - err_mv, well_forward_mv
     - readout (tt), extracted OTA
     - 0.840 mV, 380.2 mV
   * - err_mv, well_forward_mv
     - readout (fast), extracted OTA
     - 1.337 mV, 366.4 mV
   * - err_mv, well_forward_mv
     - readout (slow), extracted OTA
     - 0.746 mV, 414.8 mV
   * - pm_deg
     - pm_reset (slow), extracted OTA
     - 56.33 deg
   * - t_return_ns, t_settle_ns
     - settle (slow), extracted OTA
     - 255.2 ns, 253.9 ns
   * - t_return_ns, t_settle_ns
     - settle (fast), extracted OTA
     - 256.0 ns, 281.6 ns

The commands are those of attempt 2, run in this attempt's own copy.

The leakage has 0.09 fC of margin, and every row we checked holds. pm_reset at slow keeps only 1.3 deg over its 55 deg. The reset return (255 ns at slow, 256 ns at fast) now ends after the refresh starts 250 ns into reset, so the refresh stores a shifter level from an output that is still moving, which is the case that DR1's fix exists to prevent. The drain junction at out reaches 415 mV at slow. We do not count this as a usable design.

Why the budget is hard to meet
------------------------------

An off NMOS with its gate at vss conducts in subthreshold once its source falls below vss. At 85 C and fast process a 0.33 V dip is about three and a half decades of subthreshold current, and that current scales with the device's W/L, the same as its on conductance. S_trim's share can be removed without touching its conductance by holding its gate at sum when it is off (attempt 1), because S_trim is idle during readout and its gate may follow sum. S_rst cannot be treated the same way. Its gate falls on every pixel, and an inverter to sum would put that gate charge on the summing node after the dummy's cancellation, while the trim never sees S_rst's pedestal because S_trim resets sum after it. What is left is S_rst's NMOS at about 0.41 fC as built and some 0.10 fC from the junctions and the other switches. That is the whole budget before S_trim is counted. In this architecture, meeting 0.4 fC with attempt 1 takes S_rst at or above about 1.9 kOhm at slow (attempt 2). That leaves 14 ns between the reset return and the refresh, 2.3 deg less reset margin, and about 80 mV more forward bias on S_rst's drain junction in the well. A shallower or shorter dip would ease every term at once, but the dip is set by the bus edge and the loop, not by the switch cell. Attempt 1 alone is worth keeping on its own merits, since it takes S_trim's 0.8 fC off the summing node with no cost that any checked row can see.

Attempt 1 is now part of the switch cell (xschem/tgate.sch). With it the tgate_charge deck reads 0.490 fC at fast and 0.483 fC at fast_hot_low (`signoff sim benches/blocks.toml tgate_charge --corner fast`, schematic switches), which is the item's best figure in the design.

Attempts with the offset-sink output stage
------------------------------------------
The output stage changed (Design notes, "Output stage with a quiescent current of its own"), so the item was taken up again with three more attempts. Each ran through `signoff sim` on a scratch configuration under build/ whose cells are the project's netlists with the one change named. The OTA is its schematic at its first offset-sink sizes (mirror devices at L = 0.75 um), since the drawn OTA was still being redrawn, and the tgate_charge deck holds the switch cell alone, as before. The design as it stood read 0.490 fC at fast.

.. list-table::
   :header-rows: 1

   * - Attempt
     - q_leak_fc (fast)
     - Other figures
     - Kept
   * - 4: S_rst's NMOS at 1.6/0.8 um, dummy 0.85 um (attempt 2 again)
     - 0.390 fC
     - pm_reset 58.2 deg at slow (60.5 deg before), return 319 ns at ss, 85 C, 3.0 V
     - no
   * - 5: S_rst's NMOS gate held at sum when off, as S_trim's (MRGP, MRGN)
     - 0.019 fC
     - q_rst_fc 25.95 fC at fast; readout at tt 7.43 mV, every pixel about 5.6 mV low
     - no
   * - 6: S_rst's NMOS as two 4.8/0.8 um devices in series, dummy 5.36 um
     - 0.313 fC
     - q_rst_fc -0.06 fC at fast, -0.44 fC at tt, -1.49 fC at slow; readout at tt 1.105 mV (dark pixels 1.08 and 1.10 mV high, against 0.60 and 0.63 mV)
     - no

Attempt 4 meets the budget, as it did before, but the weaker switch costs reset margin, which the new stage has little of. Attempt 5 confirms the reason given above: the gate-follow device discharges S_rst's gate onto the summing node at every reset. Attempt 6 is the stack effect. With both devices off at the dip, the node between them floats up and the lower device sees less gate drive. The stack has the resistance of the single device, so the reset loop keeps its margin (60.6 deg at slow) and its return. But the node between the devices holds charge when the switch opens, and that charge reaches the summing node during the pixel, so the dark pixels read half a millivolt higher at tt. The dummy that cancels the edge's charge at fast leaves -1.5 fC at slow. The item stays pending at 0.490 fC, the design's figure.

::

   signoff sim build/proto/v_dr9a.toml tgate_charge --corner fast --schematic -j 1
   signoff sim build/proto/v_dr9a.toml pm_reset --corner slow --schematic -j 1
   signoff sim build/proto/v_dr9b.toml readout --corner tt --schematic -j 1
   signoff sim build/proto/v_dr9f.toml tgate_charge --corner slow --schematic -j 1

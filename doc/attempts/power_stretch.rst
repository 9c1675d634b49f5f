Attempts at power_stretch
=========================

power_stretch holds the quiescent power of the power deck, with the pixel clock running, to 600 uW at 3.3 V and the typical corner. It is the worst of trim codes 0, 32 and 63 and gates nothing. The row is now met: the output stage takes its quiescent current from the difference between the fold current and a fixed offset sink (Design notes, "Output stage with a quiescent current of its own"), and the power deck reads 567 uW at tt with the logic and the OTA extracted. The three attempts below were made inside the old scheme, where the power deck read 791 uW without the logic (811 uW with it), and none of them was kept.

Attempt 2 met power_stretch on the schematic OTA and kept every row that was checked there. It was then drawn and rerun with the OTA extracted (section "Attempt 2 on the drawn OTA" below). There it reads 583 uW, but the output is still returning when the refresh starts in clock 5, at slow (reset_return 309 ns) and more so at the crossing of slow process, 85 C and 3.0 V (322 ns on the schematic). The refresh would then store a shifter level taken before the output has settled, so the attempt was not kept.

Where the power goes
--------------------
The power deck was copied into a breakdown deck with a 0 V source in series with the source of every device that draws from vdd in the OTA, the bias bank and the trim DAC. It runs the same transient at code 63 and averages each branch from 6 to 10 us (`signoff sim signoff/gribuf.toml power_branches --corner tt --schematic --out build/att/branches_tt_sch2 -j 1`, schematic OTA). It reads 788.2 uW, of which vddd carries under 0.1 uW.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
     - Power (uW)
   * - Output devices (MPOUT into MNOUT)
     - 119.1
     - 393.0
   * - P output mirror diode (MPODIODE)
     - 20.3
     - 66.9
   * - N cell tail (MNTAILA to MNTAILD)
     - 27.3
     - 90.2
   * - P cell tail (MPTAILA to MPTAILD)
     - 20.9
     - 68.9
   * - Cell references and gain diodes
     - 11.8
     - 39.0
   * - Fold feeds (MNFEED, MPFEED)
     - 8.7
     - 28.7
   * - Bias bank (vbp diode 6.0 uA, vcn, vcnr and vcpr 7.0 uA)
     - 12.9
     - 42.7
   * - ibias pin
     - 10.0
     - 33.0
   * - Trim DAC
     - 7.3
     - 24.0
   * - Level shifters, comparator and the rest
     - 0.6
     - 1.9

The output devices and the P mirror take 58 % of the power. Each output device carries six times its fold sink's current. A sink carries its cell's signal device current (about 12 uA) plus the fold feed (4.35 uA) plus the DAC's share (6.3 uA on one side at code 63, 3.15 uA a side at code 32). Only the signal device current sets the transconductance, so the feed and the DAC together add some 45 uA to the output stage without adding gain. A 60 uA cut is needed. It can come only from the cell current, the feeds, the DAC and the bias overhead, because the output current follows the sinks.

The rows checked for each attempt, and the figures they start from, are in the table below. The schematic figures at slow were rerun in the scratch copy (`signoff sim signoff/gribuf.toml settle --corner slow --schematic --out build/att/base_settle_slow -j 1`). The extracted figures are from the datasheet (section Results) and from the design review (DR1, for the reset return), and the extracted power was rerun (`signoff sim signoff/gribuf.toml power --corner tt --out build/att/base_power_tt -j 1`, 790.9 uW).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Before, schematic
     - Before, extracted
   * - power_stretch (tt)
     - 600 uW
     - 788 uW
     - 790.9 uW
   * - settling
     - 1500 ns
     - 265 ns (slow)
     - 282 ns (fast)
   * - reset_return (slow)
     - 300 ns
     - 191 ns
     - 191 ns
   * - peak_current_up (slow)
     - 1 mA
     - 1.25 mA
     - 1.28 mA
   * - peak_current_down (slow)
     - 1 mA
     - 3.47 mA
     - 3.32 mA
   * - pm_reset (slow)
     - 55 deg
     - 60.7 deg
     - 60.2 deg
   * - local loops, worst (P fold)
     - 45 deg
     - 51.5 deg (fast)
     - 56.3 deg (slow)
   * - readout_typical (tt)
     - 2 mV
     - 1.01 mV
     - 1.06 mV

Attempt 1: scale the vbp reference by two thirds
------------------------------------------------
Every bias current in the OTA but vcpr comes from PMOS units on vbp, so one change in the bias bank scales the cells, the feeds and, through the sinks, the output stage. The drawn OTA is then untouched and can be simulated extracted. MREFA to MREFC went from 1.6/4 to 1.07/4 (4 uA into the vbp diode instead of 6 uA, 1 uA a unit), and MDAC from 0.64/4 to 0.43/4, so that the DAC scales with the signal devices' current. In weak inversion the signal devices' gm scales with their current, so the trim step stays the same in volts. vcn and vcnr fall with the units' current.

The runs used the extracted OTA, each as `signoff sim signoff/gribuf.toml BENCH --corner CORNER --out build/att/a1_BENCH_CORNER -j 1` in the scratch copy.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure, extracted OTA
   * - power_stretch, power
     - tt
     - 549.4 uW (codes 0, 32, 63: 548.1, 540.3, 549.4)
   * - settling
     - slow
     - 332 ns
   * - reset_return
     - slow
     - 310 ns (missed)
   * - peak_current_up
     - slow
     - 0.994 mA (missed)
   * - peak_current_down
     - slow
     - 2.69 mA
   * - pm_reset
     - slow
     - 63.3 deg
   * - pm_integrate
     - slow
     - 81.8 deg
   * - local loops (N cell, P cell, N fold, P fold)
     - slow
     - 80.9, 78.8, 65.6, 57.4 deg
   * - readout_typical
     - tt
     - 1.24 mV
   * - noise (tt, 85 C)
     - tt
     - 167 uV

The power row is met, but two rows are broken. The upward peak is capped by the P copy cascode MPMCAS, whose gate is vcn (Design notes, "Reset margin for the drawn OTA"), so the lower vcn took the peak below 1 mA. The reset return reached 0.5 mV by about 8.99 us, some 240 ns into reset. The refresh in clock 5 then kicked the output by 0.55 mV, and the last crossing of the band landed 9 ns after the refresh, at 310 ns.

Attempt 2: cut the cell references and the feeds in the OTA
-----------------------------------------------------------
The breakdown shows that the feed costs seven times its own current through the sink and the output mirror, and adds no gm. This attempt cuts the feeds harder than the cells and leaves vcn, vcnr and the DAC alone. MNREF and MPREF went from 4/4 to 3/4, which holds the loop devices, and so the signal devices, near 9 uA instead of 12 uA. MNFEED and MPFEED went from 6/4 to 3/4 (about 2.2 uA). In the bias bank the vbp diode was halved at the same current density (MPREFA to MPREFD 1/4, MREFA to MREFC 0.8/4), so vbp, vcn and vcnr keep their levels, and the bank draws 3 uA less.

ota.sch changed, so every run used the schematic OTA, as `signoff sim signoff/gribuf.toml BENCH --corner CORNER --schematic --out build/att/a2_BENCH_CORNER -j 1`.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure, schematic OTA
   * - power_stretch, power
     - tt
     - 581.0 uW (codes 0, 32, 63: 580.0, 566.6, 581.0)
   * - settling
     - slow, fast
     - 324 ns, 372 ns
   * - reset_return
     - slow, fast
     - 218 ns, 220 ns
   * - peak_current_up
     - slow, fast
     - 1.18 mA, 1.30 mA
   * - peak_current_down
     - slow, fast
     - 3.00 mA, 3.13 mA
   * - pm_reset
     - slow, fast
     - 63.3 deg, 65.5 deg
   * - pm_integrate
     - slow
     - 82.0 deg
   * - local loops (N cell, P cell, N fold, P fold)
     - slow
     - 78.8, 76.6, 58.6, 50.1 deg
   * - local loops (N cell, P cell, N fold, P fold)
     - fast
     - 59.3, 56.5, 61.4, 46.4 deg
   * - readout_typical
     - tt
     - 0.84 mV
   * - noise (tt, 85 C)
     - tt
     - 166 uV

Every checked row holds. The P fold's margin fell from 51.5 to 46.4 deg at fast, because the fold node's pole sits at the fold cascode's gm over the fold node's capacitance, and the cascode now runs at half the feed (Design notes, "Local loops with little margin"). The refresh kick in the reset return grew from 0.33 mV (before, schematic, slow) to 0.43 mV, against the 0.5 mV band. Attempts 1 and 3 read 0.54 to 0.55 mV for the same kick with the OTA extracted, so on the drawn OTA this attempt could miss reset_return in the same way. The DAC was not scaled, while the signal devices' gm fell by about a quarter, so the trim step is about a third larger in volts. The trim rows (30 seeds at tt and slow) were not run.

Attempt 2 on the drawn OTA
--------------------------
The four OTA devices of attempt 2 were changed in layout/ota.tcl, whose placement follows the device sizes, and signoff/ota.toml passed DRC, LVS, extraction, ota_pm_unity and c_inn_out on the redrawn OTA. The bias bank took the same change. Each run was `signoff sim signoff/gribuf.toml BENCH --corner CORNER --out build/ps/BENCH_CORNER -j 1`, with the OTA extracted, except the crossing, which ran through the crossing corners as `signoff sim benches/blocks.toml settle --corner slow_hot_low` on the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure
   * - power_stretch, power
     - tt
     - 583.0 uW (codes 0, 32, 63: 582.4, 568.7, 583.0), extracted
   * - settling
     - slow, fast
     - 312 ns, 362 ns, extracted
   * - reset_return
     - slow, fast
     - 309 ns (missed), 225 ns, extracted
   * - peak_current_up
     - slow, fast
     - 1.20 mA, 1.33 mA, extracted
   * - peak_current_down
     - slow, fast
     - 2.85 mA, 2.95 mA, extracted
   * - pm_reset
     - slow
     - 62.7 deg, extracted
   * - local loops (N cell, P cell, N fold, P fold)
     - fast
     - 65.5, 62.1, 63.1, 52.1 deg, extracted
   * - readout_typical
     - tt
     - 0.96 mV, extracted
   * - settle at slow_hot_low
     - crossing
     - reset_return 322 ns, peak_current_up 1.09 mA, schematic

On the drawn OTA the refresh kick takes the reset return past its 300 ns budget at slow, as it did in attempts 1 and 3. The crossing shows the real limit. The budget was set so that the output has returned before the refresh samples the shifters, and with the refresh now in clock 5 that means 250 ns. The present design returns in 233 ns at that crossing. With a quarter less current in the cells and half the feed it needs 322 ns, so the refresh would store a level taken while the NMOS output device still carries the return current.

Attempt 3: scale vbp by 0.7 and hold vcn and vcnr
-------------------------------------------------
Attempt 1 lost the upward peak through vcn, and attempt 2 needs a redrawn OTA. This attempt stays in the bias bank, so the drawn OTA can be simulated extracted, and holds the cascode references. MREFA to MREFC went from 1.6/4 to 1.12/4 (4.2 uA into the vbp diode, 1.05 uA a unit), MDAC from 0.64/4 to 0.45/4, and MFOLD, MNCASA and MNCASB from 2/4 to 2.86/4, which keeps 1.5 uA in each at the lower vbp.

The runs used the extracted OTA, as `signoff sim signoff/gribuf.toml BENCH --corner CORNER --out build/att/a3_BENCH_CORNER -j 1`.

.. list-table::
   :header-rows: 1

   * - Row
     - Corner
     - Figure, extracted OTA
   * - power_stretch, power
     - tt
     - 573.8 uW (codes 0, 32, 63: 573.4, 565.0, 573.8)
   * - settling
     - slow
     - 318 ns
   * - reset_return
     - slow
     - 309 ns (missed)
   * - peak_current_up
     - slow
     - 1.22 mA
   * - peak_current_down
     - slow
     - 2.80 mA
   * - pm_reset
     - slow
     - 63.2 deg
   * - pm_integrate
     - slow
     - 81.9 deg
   * - local loops (N cell, P cell, N fold, P fold)
     - slow
     - 81.4, 79.1, 64.8, 56.0 deg
   * - readout_typical
     - tt
     - 0.90 mV
   * - noise (tt, 85 C)
     - tt
     - 166 uV

Holding vcn brought the upward peak back to 1.22 mA. The reset return again reached 0.5 mV before the refresh (within 0.05 mV at 8.99 us), and again the refresh kicked the output by 0.54 mV, so the last crossing came at 309 ns. That breaks reset_return. The local loops at fast were not run for this attempt.

Analysis
--------
About 58 % of the power is the output stage and its P mirror, and their current is six times the sink current, which the main loop's gm and the 1 mA peak rows depend on only in part. The feeds and the DAC's share are the cheap part of the sink current. The cell current is not, because the signal devices run in weak inversion and the reset loop's gm falls with it. Every attempt kept pm_reset, pm_integrate, the readout and the noise (about 166 uV, because the integrated noise of the loop hardly depends on its gm). What limits the cut is the reset return. The output must be back within 0.5 mV before the refresh starts in clock 5, 250 ns into reset, at every corner and crossing. The present design takes 233 ns at the worst crossing, and each of the three attempts, which take out between a quarter and a third of the cell current, pushes the return past the refresh. The refresh's own kick on the output also grows with the cut, from 0.33 mV to 0.55 mV. The item is therefore out of reach with this reset and refresh scheme. It would come within reach with a shorter return, for example from the output stage's peak current kept while its quiescent current falls, or with the refresh moved later, which the reset's seven clocks do not allow while S_rst must still close the loop over both refresh edges.


The offset-sink output stage
----------------------------
The scheme itself changed after the analysis above. Offset sinks take 11.5 uA off each folding node, so that the fold sinks, the output mirror's inputs, carry 8.4 uA instead of 19.8 uA and the output branch 50 uA instead of 119 uA, with the transconductance unchanged. The design notes give the sizing steps, the mirror lengths and cascode widths that were tried, and the bias change that brings the return before the refresh. The attempts of that design, each on the schematic at the corner named, were:

.. list-table::
   :header-rows: 1

   * - Attempt
     - power (tt)
     - Why not kept
   * - 4: offset sinks, mirror devices at L = 1 um as before
     - 554.7 uW
     - pm_reset 53.9 deg at slow
   * - 5: mirror devices at L = 0.5 um, W halved
     - not run
     - noise 166.4 uV at tt and 85 C, against 163.1 uV before
   * - 6: mirror devices at L = 0.75 um, output cascodes at half width, MPMCAS 48 um
     - 553.5 uW
     - pm_reset 58.8 deg at slow with the OTA drawn and extracted
   * - Kept: L = 0.7 um, MNOCAS 24 um, MPOCAS 50 um, vcpr reference at 5 uA
     - 567.2 uW (extracted)
     -

The kept design with the OTA extracted (`signoff sim signoff/gribuf.toml BENCH --corner CORNER -j 1`) reads pm_reset 61.1 deg at slow, noise 160.8 uV, reset return 187 to 198 ns at the three corners and 239 ns at ss, 85 C and 3.0 V, and peaks of at least 1.05 mA up and 2.2 mA down.

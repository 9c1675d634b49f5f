gribuf datasheet
================

gribuf is the analog video output of an infrared line-sensor readout chip on IHP SG13G2. It takes each pixel's charge off a 2 pF multiplexed bus and settles it as a voltage on a 47 pF pad and board load, at a 500 kHz pixel rate. The buffer is a single-stage class AB OTA on 3.3 V sg13_hv devices, wired as an inverting charge integrator with one 2 pF cap_cmim feedback capacitor and reset to unity feedback at the start of every pixel. At power-up it trims its own input offset with a 6-bit current DAC and a successive-approximation search, and then raises ready.

Block diagram
-------------

::

                ibias  vref                  S_rst
                  |     |          +-----------o o-----------+
               +------+ |          |        Cf 2 pF          |
               | bias |-+          +-----------||------------+
               +------+ |          |                         |
                   |    |   S_sel  |  sum   +-----------+    |
      bus ---------|----|---o o----+--------| -         |    |
       (Ci 2 pF)   |    +---o o-----(S_trim)| +   ota   |----+---- out (47 pF)
                   |               vref     +-----------+    |
                   +--------> dac6 (fn, fp)       |          |
                                           strongarm <-------+
      clk, rst_n --> gribuf_ctrl (sequencer, trim search) --> lsup --> switch, DAC, comparator

The OTA is a folded cascode with a class AB push-pull output. Its input stage is two PMOS class AB cells after Callewaert and Sansen, each of which holds one input device at its bias current with a local loop and folds the other device's current into a mirror. The P cell drives the PMOS output device and the N cell, with its inputs swapped, drives the NMOS output device through one more mirror. The output devices are six times their cell mirrors and cascoded. An offset sink on each folding node takes a fixed 11.5 uA, so that the mirrors carry only the rest of the fold current and the output branch idles at 50 uA, while every change of the signal current still reaches the output six times larger. Each output cascode gate rides on a 5.4 pF level shifter from its driver gate, which is refreshed to the bias bank's cascode reference through 30 kOhm once every pixel. The 47 pF load compensates the loop.

.. image:: plots/ota_schematic.png

.. image:: plots/strongarm_schematic.png

The switches are transmission gates with half-size dummies. S_rst's NMOS and its dummy sit in an isolated p-well on sum, and S_trim is a weak NMOS at vref with its body at vss and its gate tied to sum while it is off. The trim DAC steers binary-weighted units between the two folding nodes, so that it draws the same current at every code, and a half-step unit adds half a code step during the search. The comparator is a StrongARM latch with a PMOS input pair and a NOR SR latch. Level shifters take every logic output up to vdd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Dir
     - Level
     - Use
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - analog supply
   * - vddd
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - vss
     - supply
     - 0 V
     - ground
   * - ibias
     - in
     - 10 uA
     - bias current into the pin, taken from vdd
   * - vref
     - in
     - 0.5 V
     - reference and reset level
   * - bus
     - in
     - 0.5 V when selected
     - pixel bus, joined to the summing node by S_sel
   * - out
     - out
     - 0.5 to 2.5 V
     - video output into 47 pF
   * - clk
     - in
     - 20 MHz, vddd
     - clock
   * - rst_n
     - in
     - vddd
     - asynchronous assert, synchronous release, starts the trim
   * - sample
     - out
     - vddd
     - high in the hold window
   * - ready
     - out
     - vddd
     - trim done
   * - code[5:0]
     - out
     - vddd
     - trim code, for test

Timing
------

A pixel is 40 clocks of 50 ns. The phases of a pixel once ready is high are:

.. list-table::
   :header-rows: 1

   * - Clocks
     - Time in the pixel
     - Phase
     - Switches and outputs
   * - 0 to 6
     - 0 to 350 ns
     - reset
     - S_rst and S_sel closed, refresh in clock 5
   * - 7 to 36
     - 350 to 1850 ns
     - transfer and settling
     - S_sel closed, the bus steps 10 ns into clock 7
   * - 37 to 39
     - 1850 to 2000 ns
     - hold
     - S_sel open, sample high

The bus must be held at its dark level while ready is low, because an edge on a floating bus during a trim step drives S_sel's junction forward. A pixel's bus edge comes no earlier than 10 ns into clock 7, and its return to dark must not start before clock 38, 50 ns after sample rises, so that S_sel has opened.

After rst_n is released the sequencer starts on the third clock edge and runs two refresh periods, six trim periods and one settling period, so ready rises 18 us later.

Operation
---------

In reset the feedback capacitor is cleared with S_rst and the output sits at vref plus the OTA's residual offset. The refresh ends a clock before S_rst opens, so that both of its edges land while the loop is still closed and leave no charge on the summing node. In the transfer phase S_sel joins the bus to the summing node, the bus steps and its charge moves onto the feedback capacitor. In the hold window S_sel is open, sample is high and the output holds

.. math:: v_{out} = v_{ref} - \frac{C_i}{C_f}\,\Delta v_{bus}

so a bus step of -2 V from the dark level reads as 2.5 V on out, and a dark pixel reads vref.

At power-up the two refresh periods charge the level shifters from empty. In each trim period the summing node is held at vref by S_trim, the OTA integrates its residual offset open loop for 1.5 us, and the comparator decides one bit of the code, MSB first. The OTA's gain of several tens at the decision divides the comparator's own offset. The half-step unit is on during the search only, so the search rounds to the nearest code rather than truncating. The settling period then lets the output return to vref before ready rises.

Results
-------

Each row is held at the typical (tt, 3.3 V, 27 C), slow (ss with res, cap and hbt at wcs, 3.0 V, 0 C) and fast (ff with bcs, 3.6 V, 85 C) corners unless it names fewer, and the worst corner or mismatch sample is named. Every figure is from the sign-off run in the clean-clone CI run of this revision, in which the OTA is its drawn layout extracted with capacitance only and every other block is its schematic with estimated wire loads, driven through the kit's standard-cell buffers. The model column is the real-number model of the same run, fitted at each corner by the model bench. No run with every block on its schematic was made for this revision. The OTA alone (ota_pm_unity, c_inn_out) is signed off by signoff/ota.toml.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Extracted OTA
     - Model
     - Bench
   * - readout_typical
     - 2 mV
     - 0.63 mV
     -
     - benches/readout.sp
   * - readout, every corner
     - 4 mV
     - 0.68 mV (slow)
     -
     - benches/readout.sp
   * - startup, every corner
     - 5 mV
     - 0.67 mV (slow)
     -
     - benches/startup.sp
   * - settling
     - 1500 ns
     - 283 ns (fast)
     - 363 ns (fast)
     - benches/settle.sp
   * - settling_stretch
     - 1000 ns
     - 283 ns (fast)
     - 363 ns (fast)
     - benches/settle.sp
   * - reset_return (project row), before the refresh
     - 250 ns
     - 198 ns (fast)
     -
     - benches/settle.sp
   * - peak_current_up (project row)
     - 1 mA
     - 1.16 mA (slow)
     -
     - benches/settle.sp
   * - peak_current_down (project row)
     - 1 mA
     - 2.60 mA (slow)
     -
     - benches/settle.sp
   * - pm_reset, refresh on and off
     - 55 deg
     - 61.1 deg (slow)
     -
     - benches/pm_reset.sp
   * - pm_integrate
     - 55 deg
     - 81.2 deg (fast)
     -
     - benches/pm_integrate.sp
   * - ota_pm_unity, OTA alone (signoff/ota.toml)
     - 55 deg
     - 63.1 deg (slow)
     -
     - benches/ota_loop.sp
   * - pm_ncell, pm_pcell, pm_nfold, pm_pfold (project rows)
     - 45 deg
     - 67.0, 66.7, 59.1, 51.8 deg
     -
     - benches/local_loops.py
   * - offset_trimmed, 30 seeds at tt and slow
     - 1 mV
     - 0.39 mV (slow)
     -
     - benches/trim.sp
   * - trim_in_range, 30 seeds at tt and slow
     - 1 LSB
     - 21 LSB (tt)
     -
     - benches/trim.sp
   * - offset_untrimmed (stretch), 30 seeds at tt and slow
     - 20 mV
     - 5.22 mV (slow)
     -
     - benches/trim.sp
   * - comparator_offset (project row), 30 seeds at tt and slow
     - 15 mV
     - 9.78 mV (tt)
     -
     - benches/comparator.sp
   * - half_step (project row)
     - 0.45 to 0.55
     - 0.50
     -
     - benches/blocks/dac6_linearity.sp
   * - c_inn_out (signoff/ota.toml)
     - 0.2 fF
     - 0 fF
     -
     - benches/ota_coupling.py
   * - noise, tt at 85 C (estimate)
     - 200 uV
     - 161 uV
     -
     - benches/noise.sp
   * - power, codes 0, 32 and 63, logic included
     - 1000 uW
     - 567 uW
     -
     - benches/power.sp
   * - power_stretch
     - 600 uW
     - 567 uW
     -
     - benches/power.sp
   * - inl, over 21 levels
     - 0.05 %
     -
     - 0.024 % (fast)
     - benches/model.py
   * - model_agreement, four pixels
     - 2 mV
     -
     - 0.62 mV (fast)
     - benches/model.py

.. list-table::
   :header-rows: 1

   * - Logic row
     - Limit
     - Figure
     - Bench
   * - logic_bench
     - 0 checks
     - 0 of 2925 checks failed
     - benches/logic.sh (tb/gribuf_tb.sv)
   * - logic_reset
     - 0 outputs
     - 0 outputs unknown
     - benches/logic.sh (tb/gribuf_reset_tb.sv)
   * - flow_violations
     - 0
     - 0
     - flow/run.sh
   * - slack_setup_slow, slack_hold_slow
     - 0 ns
     - 9.49 ns, 0.30 ns
     - flow/run.sh
   * - slack_setup_fast, slack_hold_fast
     - 0 ns
     - 9.79 ns, 0.13 ns
     - flow/run.sh

Over 201 levels the model's INL is 0.015 % at tt, 0.011 % at slow and 0.033 % at fast (`make linearity` on the revision before the kit buffers and wire loads, linearity record). The model's settling time is that of its single-pole loop with the measured slew rates, so it reads about a quarter slower than the transistors. All four planted faults (a quarter half-step in the DAC, a low NMOS cascode reference in the bias bank that fails inl, a missing riser in the OTA's layout and the half step left off in the search) were caught in the CI run. The power figure is the core's worst code (547 uW at code 63 at tt) and the logic's 19.8 uW on transistors. The model bench also fits the trim DAC's step (0.487, 0.433 and 0.378 mV a code at slow, tt and fast, which is a range of about +-15.6, +-13.8 and +-12.1 mV), the decision gain at the last trim step (31.8, 34.6 and 34.1) and the comparator's offset without mismatch (0.14, 0.21 and 0.29 mV). The DAC's step follows the input pair over temperature (0.428, 0.432 and 0.439 mV a code at tt and 0, 27 and 85 C), and a seed trimmed at 27 C moves by 0.23 mV at most between 0 and 85 C (make trim-drift, 29 of 30 seeds at tt, corners record).

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. It adds the integrating .noise, the OTA noise frozen at reset and the reset kT/C in quadrature. The corner crossings and the spread of the class AB stage over mismatch are recorded in the corners record (doc/corners.rst), and the model's INL over 201 levels at each corner in the linearity record (doc/linearity.rst).

Power
-----

The power deck reads 567 uW at tt (codes 0, 32 and 63, logic included, CI run of this revision, OTA extracted). Its core part is 547 uW at code 63, or 166 uA from vdd, and the logic adds 19.8 uW from vddd. The branches of the OTA are taken from the operating point of the reset loop at tt (schematic), and the rest is the difference to the power deck:

.. list-table::
   :header-rows: 1

   * - Branch
     - Current (uA)
     - Power (uW)
   * - Output branch (MPOUT into MNOUT)
     - 49.7
     - 164
   * - P output mirror diode (MPODIODE)
     - 8.4
     - 28
   * - N and P cell tails
     - 47.5
     - 157
   * - Cell references and gain diodes
     - 11.7
     - 39
   * - Fold feeds
     - 8.7
     - 29
   * - Offset reference (MOFFREF)
     - 1.5
     - 5
   * - Bias bank with its 10 uA input, trim DAC, comparator and shifters
     - 38.6
     - 127
   * - Logic, from vddd
     -
     - 19.8

The output branch and its mirror took 139 uA (460 uW) before the offset sinks. As a figure of merit for the settling we use Iq ts / (CL dV ln(1/e)), with Iq the core's supply current, ts the settling time to e = 0.05 % of dV = 2 V and CL = 47 pF. It is 0.060 at tt (166 uA, 261 ns) and 0.066 at fast, the slowest-settling corner (283 ns), taken there with tt's current because the power deck runs at tt only (CI run of this revision, OTA extracted). Smaller is better: it is the settling time measured in units of the time that Iq alone would take to slew CL by dV over ln(1/e).

Main curves
-----------

Each curve is made by `make plots` from one simulation at tt, with its generator under doc/plots. The readout, settling, loop-gain, noise and INL curves were drawn before the offset-sink output stage and have not been redrawn for this revision. The schematic and layout plots are of this revision.

.. image:: plots/readout.png

The readout deck after ready rises, with the full-scale, dark, half-scale and dark pixels (readout_wave block deck, schematic). At the reset after the full-scale pixel the output undershoots while the class AB stage pulls the 47 pF down, and at the full-scale bus edge the summing node dips below ground.

.. image:: plots/settling.png

The settling error of the 2 V step on 47 pF (settle deck, extracted OTA). The step slews at about 25 V/us for 80 ns and then settles with the loop, through 0.05 % of 2 V well inside 300 ns.

.. image:: plots/loop_gain.png

The loop gain in reset, with the refresh on and off, and while integrating (pm_reset and pm_integrate decks, extracted OTA). The integrating loop crosses lower because its feedback factor is Cf over the whole summing node.

.. image:: plots/noise.png

The output noise density while integrating at tt and 85 C (noise deck, extracted OTA), the first of the three terms of the noise estimate.

.. image:: plots/inl.png

The INL of the model over 201 levels at each corner (make linearity). The OTA's gain is lowest near the bottom of the output range, where the NMOS output device and its cascode share the 0.5 V above ground, so the curve bends there.

Logic
-----

The sequencer and trim search (rtl/gribuf_ctrl.sv) go through the kit's stock OpenROAD flow by flow/run.sh at 20 MHz, timed at the flow's slow and fast Liberty corners with a 5 % derate. It takes 173 standard cells, fill excluded (27 flops, 21 port buffers and 6 clock-tree cells among them), on a core of 7065 um2 at 35 % utilisation. It routes with no violation, counting the detailed router's DRC, the antenna check and the kit's KLayout DRC deck without its density rules, which apply to the filled die rather than to a block. The worst slacks are 9.49 ns setup and 0.30 ns hold at the slow corner and 9.79 ns setup and 0.13 ns hold at the fast corner, with the flow's extracted parasitics (flow bench, CI run). Around the model, the logic bench makes 2925 checks of the phase timing, the power-up sequence, the trim search over the whole range in both signs and pixels read end to end, and none fails. The reset test, with rst_n asserted at time zero, in a trim period and in a pixel, finds no unknown output.

On transistors the logic is the flow's final netlist on the kit's standard cells (make all, flow/netlist_spice.py). Clocked at 20 MHz, it draws 19.8 uW from vddd at tt over 8 clocks of its first refresh period, which the power deck adds to the core's figure (567.1 uW in all at tt in the sign-off run of this revision). A run of the logic alone over its first 6.4 us, outside sign-off, read 20.2 uW over the whole first refresh period and 20.8 uW over the first trim period, so the deck's window reads about 4 % low. The flops and the clock tree draw nearly all of it. Inside the logic, cmp drives the A input of one sg13g2_buf_1 (input3 in the current netlist), which is the load that the comparator's level-down shifter sees.

Layout
------

The OTA is drawn by layout/ota.tcl from the kit's device generators and takes 134 x 139 um (18628 um2), most of it the two 60 x 60 um level-shifter capacitors at the top. Each class AB cell's loop and signal devices form one common-centroid row with dummies at its ends, in its own well and guard rings, and each fold sink shares a ratio array with its output device or mirror. The two offset sinks and their diode are units of one size in one row on the centre line, the diode between them. The two cells and the two shifters are mirror images about the centre line, nothing is drawn under the shifters, and inn runs between vss tracks under a vss shield. Extraction adds 690 fF of wiring capacitance and no capacitance from inn to out or to the refresh lines.

.. image:: plots/ota_layout.png

Changes from the original
-------------------------

The buffer carries over the AIRS focal-plane output buffer (Foley, Low Power Highly Linear CMOS Output Buffer for Low Temperature Infrared Focal Plane Arrays). The original's figures below are from the thesis's requirements (section 1, table 1.1) and measurements (abstract).

.. list-table::
   :header-rows: 1

   * - Item
     - Original
     - gribuf
     - Why
   * - Process
     - Orbit 1.5 um twin well, standard devices only
     - IHP SG13G2, 3.3 V sg13_hv devices
     - The readout chip is made on SG13G2, and only its hv devices take the 3.3 V supply and the 2 V swing.
   * - Supply
     - 6 V
     - 3.0 to 3.6 V
     - The chip's analog supply. The output keeps 0.5 V from each rail at 3.0 V, which leaves 2 V of swing.
   * - Temperature
     - 60 K on the focal plane
     - 0 to 85 C
     - The specification sets 0 to 85 C, so the kit's models serve directly, while the original had to extract its device data at 60 K. Leakage at 85 C now sets the switch sizes.
   * - Load
     - 100 pF of cable
     - 47 pF of pad and board
     - The specification sets a pad and board load in place of the original's three feet of cable, so less charge is moved at every reset.
   * - Step and accuracy
     - 3 V, 0.03 % in 4 us
     - 2 V, 0.05 % in 1.5 us
     - The swing follows the supply. The shorter time comes from the pixel rate, and the looser accuracy is the specification's.
   * - Pixel rate
     - 200 kHz
     - 500 kHz
     - The specification's pixel rate. A 2 us pixel leaves 350 ns for reset and 1.5 us for transfer and settling.
   * - Power
     - 250 uW budget, 18 uA quiescent
     - at most 1 mW at 3.3 V
     - Resetting 47 pF every pixel needs about 1 mA each way, and the class AB stage must still be biased well inside its loops at 85 C.
   * - Reset
     - Two feedback capacitors with separate reset levels, so the swing is centred (section 3.2.2)
     - One 2 pF capacitor reset at unity feedback, output from 0.5 V upward
     - One capacitor needs one reset switch and matches the bus capacitor, so the gain tracks over corners. The inputs then sit at 0.5 V, which only PMOS input pairs accept.
   * - Refresh
     - Dynamic cascode biasing, refreshed in reset
     - The same, through 30 kOhm from a 5 uA replica, in clock 5 of the seven reset clocks
     - A direct refresh loads the driver gate near the crossover and costs reset phase margin. In clock 5 both refresh edges land while S_rst still closes the loop. The replica must hold its level while a refresh draws on it.
   * - Fold and output drive
     - Fold current set by a fixed sink
     - Each fold sink is the output mirror's input, driven from its fold cascode's drain, with a slew booster, and a fixed offset sink beside it takes the feed, the DAC's share and part of the signal current
     - A PMOS signal device feeding a fixed sink subtracts from it and caps the output current. Resetting 47 pF every pixel needs far more current than the quiescent. The offset sink keeps the quiescent current out of the six-fold output mirror, which leaves the output branch at 50 uA instead of 119 uA.
   * - Trim
     - None
     - 6-bit steering DAC at the folding nodes, searched at power-up with a half step
     - The reading is taken against vref, so the offset must be trimmed to well under 1 mV. The steering DAC draws the same current at every code.
   * - Local loops
     - Class AB cells after Callewaert and Sansen
     - The same, with a series zero in each cell's compensation and a capacitor on the P fold's sink gate
     - On the hv devices the common source node of each input pair, with its well, sets a pole near the local loop's crossover.

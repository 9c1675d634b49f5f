S_rst's drain junction in the isolated well (AS1)
=================================================

S_rst's NMOS and its dummy sit in the summing node's isolated p-well, and no junction of that well may be forward biased (finding AS1 of the design review, "Review of the built design"). The readout deck prints the largest forward bias of any junction of the well as well_forward_mv, and the as-built design reads 267.9 mV at slow with the OTA extracted, on S_rst's n+ at out during the reset return after the full-scale pixel. The best attempt below holds the well 0.14 V or more below out and sum through the whole reset return, but the well still rises 17 to 39 mV above sum for a fraction of a nanosecond at two control edges of every reset, so the item is not strictly met.

Every run below is one `signoff sim` with `-j 1` in a scratch copy of the project, whose readout deck also writes its waveforms to a file after its figures. The OTA is its extracted layout in every run (the OTA's schematic was never changed), and the other blocks are their schematics, as signoff always has them. The as-built design was run once in the same way for reference, and its settle figures are those of the datasheet (section Results) and of DR1 in the design review.

.. list-table:: As built
   :header-rows: 1

   * - Figure
     - Run
     - Value
   * - well_forward_mv
     - readout, slow, extracted OTA
     - 267.9 mV
   * - err_mv (readout, readout_typical)
     - readout, slow, extracted OTA
     - 0.924 mV
   * - pm_deg (pm_reset)
     - pm_reset, slow, extracted OTA
     - 60.19 deg
   * - q_leak_fc, q_rst_fc
     - tgate_charge, fast, schematic switches
     - 1.30 fC, -0.52 fC

::

   signoff sim signoff/gribuf.toml readout --corner slow --out build/att/base_readout_slow -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/base_pmr_slow -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/base_tc_fast -j 1

The readout deck's waveforms at slow show where the bias comes from. When S_rst and S_sel close, the bus charge lifts sum from 0.5 V to 2.2 V in about 15 ns while out is still near 2.5 V, so sum is the lower side. Then the OTA pulls out down at about 64 V/us, and the 2.6 pF or so on sum (bus, pixel capacitor, wiring and the OTA's input) discharges through S_rst into out. Sum stands above out by that current times S_rst's resistance, 0.268 V at its peak with out near 0.65 V, where the NMOS carries nearly all of it. The same drop is why out undershoots to 0.15 V, because the loop senses sum, not out.

Attempt 1: bulk switching by a cross-coupled pair
-------------------------------------------------

The well was given its own net (pw) and switched to the lower of sum and out by two NMOS in the well: MBS (1/0.45 um) from pw to sum with its gate on out, and MBO (2/0.45 um) from pw to out with its gate on sum. The readout deck's figure was changed to read pw against out, sum and vdd.

::

   signoff sim signoff/gribuf.toml readout --corner slow --out build/att/a1_readout_slow -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/a1_tc_fast -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/a1_pmr_slow -j 1

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - As built
   * - well_forward_mv (slow)
     - 796 mV (712 mV against sum)
     - 267.9 mV
   * - err_mv (slow)
     - 8.69 mV, full-scale pixel, fails readout and readout_typical
     - 0.924 mV
   * - pm_deg (slow)
     - 60.68 deg
     - 60.19 deg
   * - q_leak_fc (fast)
     - 11.3 fC
     - 1.30 fC

The pair has a dead zone of one threshold. During the return sum stands only 0.27 V above out, so MBO stays below threshold while the well's 25 fF or so to its n-isolation must follow out down at 64 V/us. The well was left at 1.27 V with out at 0.48 V, and it then sat near 0.45 V above sum and out through the dark pixel, forward biased on both sides. Its discharge at the next bus edge cost the full-scale and half-scale pixels 8.7 and 7.4 mV. In the tgate_charge deck the well follows sum down at the dip but does not come back once sum and out are equal again, which reads as 11.3 fC lost.

Attempt 2: lower S_rst resistance
---------------------------------

The forward bias is S_rst's resistance times the return current, so S_rst's NMOS was doubled to 4.8/0.8 um and its dummy to 2.56/0.8 um. The PMOS half was left alone, because with its body at vdd it is off near the bottom of the return where the peak occurs.

::

   signoff sim signoff/gribuf.toml readout --corner slow --out build/att/a2_readout_slow -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/a2_tc_fast -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/a2_pmr_slow -j 1

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - As built
   * - well_forward_mv (slow)
     - 153.1 mV
     - 267.9 mV
   * - err_mv (slow)
     - 1.30 mV, full-scale pixel
     - 0.924 mV
   * - pm_deg (slow)
     - 63.41 deg
     - 60.19 deg
   * - q_leak_fc, q_rst_fc (fast)
     - 1.66 fC, -0.46 fC
     - 1.30 fC, -0.52 fC

The forward bias fell by a little less than half, as expected for twice the width, and the reset margin gained 3 deg from the lower pole at sum. The leakage at the bus-edge dip grew by 0.36 fC, because S_rst leaks in proportion to its width with 0.33 V of gate drive at the dip. The bias is a product of a finite resistance and a current that the reset must carry, so no width brings it to zero, and every halving costs leakage on a row that is already open.

Attempt 3: well on vss during the reset return
----------------------------------------------

Outside the return the well must follow sum, which dips to -0.33 V at a bus edge. During the return sum and out stay above 0.13 V, so the well can sit on vss, below both, with no dead zone to cross. The sequencer got one more output, well_low, high in clocks 0 to 3 of every pixel's reset (not in the two refresh-only periods). It is shifted up to vdd like the other gates and drives two NMOS:

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Placement
     - Connection
   * - MWS
     - 4/0.45 um
     - in the well, body on pw
     - pw to sum, gate well_low_b
   * - MWL
     - 0.24/8 um
     - outside the well, body on vss
     - pw to vss, gate well_low

MWL must be outside the well, because its n+ at vss would otherwise be forward biased whenever the well follows sum above 0 V. The well returns to sum in clock 4, while S_rst still closes the loop, so the OTA supplies the well's charge and has three clocks to settle before S_rst opens. S_rst therefore opens with the well on sum, as it does now, and the charge it leaves on sum is unchanged. The new port reaches the core and the switch cell, so the copy's settle deck drives well_low in the first four clocks of its reset return, and pm_reset's switch cell and the tgate_charge deck hold the well on sum (well_low low), which is the state at the end of reset and during transfer. The first sizing (MWS 0.5/0.45 um, MWL 0.3/2 um) read 37.7 mV at slow, a spike of a few nanoseconds when S_rst opens, because MWS was too weak to hold the well against the gate edges. A wider MWS brought it to 23.0 mV but raised the leakage to 1.92 fC at fast, nearly all of it MWL's, which leaks at the dip with 0.33 V of gate drive. The sizes in the table are the final ones.

::

   signoff sim signoff/gribuf.toml readout --corner slow --out build/att/a3c_readout_slow -j 1
   signoff sim signoff/gribuf.toml readout --corner tt --out build/att/a3c_readout_tt -j 1
   signoff sim signoff/gribuf.toml readout --corner fast --out build/att/a3c_readout_fast -j 1
   signoff sim benches/blocks.toml tgate_charge --corner fast --out build/att/a3c_tc_fast -j 1
   signoff sim signoff/gribuf.toml pm_reset --corner slow --out build/att/a3c_pmr_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner slow --out build/att/a3c_settle_slow -j 1
   signoff sim signoff/gribuf.toml settle --corner fast --out build/att/a3c_settle_fast -j 1

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - As built
   * - well_forward_mv (slow, tt, fast)
     - 17.3 mV, 27.2 mV, 39.2 mV
     - 267.9 mV at slow
   * - well against out and sum during the return (slow)
     - at least 0.144 V and 0.197 V below
     - 0.268 V above out
   * - err_mv (slow, tt, fast)
     - 0.924 mV, 1.059 mV, 1.588 mV
     - 0.924 mV at slow
   * - pm_deg (slow)
     - 60.17 deg
     - 60.19 deg
   * - t_settle_ns (slow, fast)
     - 254 ns, 283 ns
     - 282 ns at fast
   * - t_return_ns (slow, fast)
     - 194 ns, 201 ns
     - 191 ns, 199 ns
   * - q_leak_fc, q_rst_fc (fast)
     - 1.43 fC, -0.51 fC
     - 1.30 fC, -0.52 fC

During the return the well now sits at least 0.14 V below out, and out's undershoot deepens from 0.153 to 0.136 V, because S_rst's NMOS now carries 0.5 V of body bias at the bottom of the return. The figure that remains comes from two edges of every pixel, the fall of well_low in clock 4 and the opening of S_rst at the end of clock 6. Each lifts the well above sum and out for a fraction of a nanosecond (above 5 mV for at most 0.11 ns at tt and 0.17 ns at fast), through the gate overlap of MWS, MWL and the switches. At fast a third, smaller bump appears where well_low rises. Between the edges the well stays on sum at zero bias. The pixels read as before at every corner, and the dip leakage grows by 0.13 fC.

Analysis
--------

The return current of the bus and summing-node capacitance has to flow from sum to out through S_rst, so while the well sits on sum, S_rst's drain junction at out is forward biased by that current times the switch's resistance. A larger switch only scales the bias down and costs leakage at the dip. Switching the well to the lower of sum and out with a cross-coupled pair cannot work here, because sum stands only a quarter of a volt above out, far inside the pair's dead zone, while the well must follow a 64 V/us edge. Holding the well on vss for the first four clocks of the reset removes the forward bias of the return at every corner and leaves the readout figures as they were. What is left is a sub-nanosecond bump of 17 to 39 mV at the control edges, while the well is tied to sum at zero bias. That bump carries no current worth naming, but a well that follows sum can only sit at zero bias, never below it, so an edge coupling of some millivolts will always show in a strict reading of the figure. Attempt 3 adds a sequencer output, a level shifter and two devices, and costs 0.13 fC at the dip on a row that is already open.

Attempts with the offset-sink output stage
------------------------------------------
With the new output stage (Design notes, "Output stage with a quiescent current of its own") three more attempts were run. The figure is the largest of sum minus out in the reset after the full-scale step, read by a scratch copy of the settle deck at slow (the well sits on sum, so that is the forward bias of S_rst's n+ at out). Each ran through `signoff sim` on a scratch configuration under build/ with the project's schematics and the one change named. The OTA was at its final sizes without the drawn wiring, and the bias bank's vcpr reference at four times its former current, where the design keeps twice. The readout deck, whose figure is the same junction, reads 259 mV at slow and 293 mV at ss, 85 C and 3.0 V on the schematic with the first offset-sink sizes.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Forward bias (slow)
     - Reset return (slow)
     - q_leak_fc (fast)
   * - As built with the new stage
     - 238.9 mV
     - 188 ns
     - 0.49 fC
   * - 4: S_rst's NMOS twice as wide (4.8/0.8 um, dummy 2.56 um)
     - 139.0 mV
     - 144 ns
     - 0.85 fC
   * - 5: S_rst's NMOS four times as wide (9.6/0.8 um, dummy 5.12 um)
     - 76.5 mV
     - 135 ns
     - 1.61 fC
   * - 6: S_sel held open for the first 100 ns of the reset, driven by hand in the deck
     - 415.9 mV
     - 208 ns
     - not run

The bias falls with the switch's resistance, as the analysis above expects, and the return gets faster with it, but the leakage at the bus-edge dip grows in proportion (DR9, an open item already). Attempt 6 was to keep the bus capacitor off the summing node while the output slews, so that less charge flows through S_rst. It does, but when S_sel closes 100 ns into the reset the bus charge flows through S_rst instead, with the output already near vref, and the bias is larger. It would also need a sequencer change. None is kept, and the item stays pending at the design's figure.

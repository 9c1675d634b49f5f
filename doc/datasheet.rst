gribuf datasheet
================

gribuf is the analog video output of an infrared line-sensor readout chip on IHP SG13G2. It takes each pixel's charge off a 2 pF multiplexed bus and settles it as a voltage on a 47 pF pad and board load, at a 500 kHz pixel rate. The buffer is a single-stage class AB OTA on 3.3 V sg13_hv devices, wired as an inverting charge integrator with one 2 pF cap_cmim feedback capacitor and reset to unity feedback at the start of every pixel. At power-up it trims its own input offset with a 6-bit current DAC and a successive-approximation search, and then raises ready.

Operation
---------

A pixel is 40 clocks of 50 ns. In clocks 0 to 6 the feedback capacitor is cleared with S_rst, and in clock 5 the level shifters of the output cascodes are refreshed. The refresh ends a clock before S_rst opens, so that both of its edges land while the loop is still closed and leave no charge on the summing node. In clocks 7 to 36 S_sel joins the bus to the summing node, the bus steps and its charge moves onto the feedback capacitor. In clocks 37 to 39 S_sel is open, sample is high and the output holds

.. math:: v_{out} = v_{ref} - \frac{C_i}{C_f}\,\Delta v_{bus}

so a bus step of -2 V from the dark level reads as 2.5 V on out, and a dark pixel reads vref. The user must hold the bus at its dark level while ready is low, start a pixel's bus edge no earlier than 10 ns into the transfer phase, and start its return to dark no earlier than clock 38, 50 ns after sample rises.

At power-up (rst_n released, asynchronous assert and synchronous release) the sequencer runs two refresh periods, six trim periods and one settling period, 18 us in all. In each trim period the summing node is held at vref by S_trim, the OTA integrates its residual offset open loop for 1.5 us, and the comparator decides one bit. A half-step unit of the DAC is on during the search only, so the search rounds.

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
     - reset, starts the trim
   * - sample
     - out
     - vddd
     - high in clocks 37 to 39
   * - ready
     - out
     - vddd
     - trim done
   * - code[5:0]
     - out
     - vddd
     - trim code, for test

Changes from the original
-------------------------

The buffer carries over the AIRS focal-plane output buffer (Foley, Low Power Highly Linear CMOS Output Buffer for Low Temperature Infrared Focal Plane Arrays, sections 2 and 3), which ran from 6 V in a 1.5 um process at 60 K into 100 pF.

.. list-table::
   :header-rows: 1

   * - Original
     - gribuf
     - Why
   * - Two feedback capacitors with separate reset levels, so the swing is centred
     - One 2 pF capacitor reset at unity feedback, output from 0.5 V upward
     - One capacitor needs one reset switch and matches the bus capacitor, so the gain tracks over corners. The inputs then sit at 0.5 V, which only PMOS input pairs accept.
   * - Fold current set by a fixed sink
     - Each fold sink is the output mirror's input, driven by its fold cascode's drain (a flipped voltage follower), with a booster that charges its gate while slewing
     - A PMOS signal device feeding a fixed sink subtracts from it and caps the output current. Resetting 47 pF every pixel needs several hundred microamperes each way.
   * - 6 V supply, 60 K
     - 3.0 to 3.6 V, 0 to 85 C, sg13_hv devices
     - The product's supply and temperature range. The output keeps 0.5 V from each rail at 3.0 V.
   * - No offset trim
     - 6-bit steering DAC at the folding nodes, searched at power-up
     - The readout error is read against vref, so the offset must be trimmed to well under 1 mV.
   * - Level shifters refreshed in reset
     - The same, through 30 kOhm so that the refresh does not load the driver gate near the crossover, in the sixth of seven reset clocks
     - Reset phase margin at unity feedback with 47 pF, and no refresh edge on the edge that opens S_rst.
   * - Class AB cells after Callewaert and Sansen, each held by its local loop
     - The same, with a series zero in each local loop's compensation, and the P fold's follower loop compensated on its sink gate
     - On the hv devices the common source node of each input pair, with its well, sets a pole near the local loop's crossover.

Results
-------

Each row is held at the typical (tt, 3.3 V, 27 C), slow (ss with res, cap and hbt at wcs, 3.0 V, 0 C) and fast (ff with bcs, 3.6 V, 85 C) corners unless it names fewer, and the worst corner or mismatch sample is named. The schematic column is one `signoff sim signoff/gribuf.toml` of every bench with `--schematic`. The extracted column is the sign-off run of the last clean-clone CI run, in which the OTA is its drawn layout extracted with capacitance only and every other block is its schematic. The OTA alone (ota_pm_unity, c_inn_out) is signed off by signoff/ota.toml. The model, the logic's bench and its flow are not built yet, so the linearity and model agreement rows have no figure.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Schematic
     - Extracted OTA
     - Deck
   * - readout_typical
     - 2 mV
     - 1.01 mV
     - 1.06 mV
     - benches/readout.sp
   * - readout, every corner
     - 4 mV
     - 1.23 mV (fast)
     - 1.58 mV (fast)
     - benches/readout.sp
   * - startup, every corner
     - 5 mV
     - 1.23 mV (fast)
     - 1.58 mV (fast)
     - benches/startup.sp
   * - settling
     - 1500 ns
     - 293 ns (fast)
     - 282 ns (fast)
     - benches/settle.sp
   * - settling_stretch
     - 1000 ns
     - 293 ns (fast)
     - 282 ns (fast)
     - benches/settle.sp
   * - reset_return (plan budget, stretch)
     - 300 ns
     - 198 ns (fast)
     - 199 ns (fast)
     - benches/settle.sp
   * - peak_current_up (project row)
     - 1 mA
     - 1.25 mA (slow)
     - 1.28 mA (slow)
     - benches/settle.sp
   * - peak_current_down (project row)
     - 1 mA
     - 3.46 mA (slow)
     - 3.32 mA (slow)
     - benches/settle.sp
   * - pm_reset, refresh on and off
     - 55 deg
     - 60.7 deg (slow)
     - 60.2 deg (slow)
     - benches/pm_reset.sp
   * - pm_integrate
     - 55 deg
     - 81.7 deg (tt)
     - 81.4 deg (tt)
     - benches/pm_integrate.sp
   * - ota_pm_unity, OTA alone (signoff/ota.toml)
     - 55 deg
     - 65.2 deg (slow)
     - 64.7 deg (slow)
     - benches/ota_loop.sp
   * - pm_ncell, pm_pcell, pm_nfold, pm_pfold (project rows)
     - 45 deg
     - 60.9, 59.0, 63.4, 51.5 deg
     - 66.7, 64.5, 65.6, 56.3 deg
     - benches/local_loops.py
   * - offset_trimmed, 30 seeds at tt and slow
     - 1 mV
     - 0.29 mV (slow)
     - 0.45 mV (tt)
     - benches/trim.sp
   * - trim_in_range, 30 seeds at tt and slow
     - 1 LSB
     - 17 LSB (tt)
     - 18 LSB (slow)
     - benches/trim.sp
   * - offset_untrimmed (stretch), 30 seeds at tt and slow
     - 20 mV
     - 6.29 mV (tt)
     - 5.98 mV (tt)
     - benches/trim.sp
   * - comparator_offset (project row), 30 seeds at tt and slow
     - 15 mV
     - 9.87 mV (tt)
     - 9.87 mV (tt)
     - benches/comparator.sp
   * - half_step (project row)
     - 0.45 to 0.55
     - 0.50
     - 0.50
     - benches/blocks/dac6_linearity.sp
   * - c_inn_out (signoff/ota.toml)
     - 0.2 fF
     - no wiring
     - 0 fF
     - benches/ota_coupling.py
   * - noise, tt at 85 C (estimate)
     - 200 uV
     - 166 uV
     - 163 uV
     - benches/noise.sp
   * - power, codes 0, 32 and 63
     - 1000 uW
     - 788 uW
     - 791 uW
     - benches/power.sp
   * - power_stretch
     - 600 uW
     - 788 uW (not met)
     - 791 uW (not met)
     - benches/power.sp
   * - inl, model_agreement
     - 0.05 %, 2 mV
     - not built
     - not built
     - 
   * - logic bench, reset test, flow and slack
     - 
     - not built
     - not built
     - 

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis. It adds the integrating .noise (97 uV), the OTA noise frozen at reset (106 uV) and the reset kT/C (77 uV) in quadrature, on the extracted OTA. The corner crossings and the spread of the class AB stage over mismatch are recorded in the corners record (doc/corners.rst).

Layout
------

The OTA is drawn by layout/ota.tcl from the kit's device generators and takes 134 x 142 um (19024 um2), most of it the two 60 x 60 um level-shifter capacitors at the top. Each class AB cell's loop and signal devices form one common-centroid row with dummies at its ends, in its own well and guard rings, and each fold sink shares a ratio array with its output device or mirror. The two cells and the two shifters are mirror images about the centre line, nothing is drawn under the shifters, and inn runs between vss tracks under a vss shield. Extraction adds 664 fF of wiring capacitance and no capacitance from inn to out or to the refresh lines.

.. image:: plots/ota_layout.png

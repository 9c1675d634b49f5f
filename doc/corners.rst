Corners
=======

The specification's corners are tt (3.3 V, 27 C), slow (ss with res, cap and hbt at wcs, 3.0 V, 0 C) and fast (ff with res, cap and hbt at bcs, 3.6 V, 85 C). Each pairs a process with the supply and temperature that make it worse, so we also run every block's shortest bench at the crossings of those ranges. They are the extra corners of benches/blocks.toml, which `make crossings` runs outside CI.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Passives and HBT
     - vdd
     - vddd
     - Temperature
   * - slow_hot_low
     - ss
     - wcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - fast_hot_low
     - ff
     - bcs
     - 3.0 V
     - 1.08 V
     - 85 C
   * - fast_cold_high
     - ff
     - bcs
     - 3.6 V
     - 1.32 V
     - 0 C
   * - ss_passives_bcs
     - ss
     - bcs
     - 3.3 V
     - 1.2 V
     - 27 C
   * - ff_passives_wcs
     - ff
     - wcs
     - 3.3 V
     - 1.2 V
     - 27 C

Crossings on the schematic
--------------------------

Every figure below is from the schematic (leaf netlists from xschem, estimated wire loads), one run a bench and corner through `signoff sim benches/blocks.toml BENCH --corner slow_hot_low,fast_hot_low,fast_cold_high,ss_passives_bcs,ff_passives_wcs`, with the OTA of 6x output mirror and S_trim's body at vss. The comparator ran without mismatch, so its figure is its systematic offset.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
   * - pm_reset, deg (55 at least)
     - 64.4
     - 65.6
     - 66.7
     - 66.1
     - 65.5
   * - pm_integrate, deg (55 at least)
     - 84.2
     - 83.8
     - 83.4
     - 83.8
     - 83.6
   * - settle, settling time, ns (1500 at most)
     - 336
     - 320
     - 259
     - 293
     - 273
   * - settle, reset return to 0.5 mV, ns
     - 217
     - 177
     - 141
     - 154
     - 164
   * - settle, peak current up, mA (1 at least)
     - 1.15
     - 1.33
     - 1.64
     - 1.32
     - 1.52
   * - settle, peak current down, mA (1 at least)
     - 3.62
     - 4.37
     - 5.62
     - 4.54
     - 4.82
   * - tgate_charge, leakage at the bus-edge dip, fC
     - 0.14
     - 1.29
     - 0.03
     - 0.01
     - 0.12
   * - dac6_linearity, half step in code steps (0.45 to 0.55)
     - 0.50
     - 0.50
     - 0.50
     - 0.50
     - 0.50
   * - dac6_startup, settling after power-up, us
     - 3.16
     - 3.21
     - 2.65
     - 2.78
     - 2.83
   * - comparator, systematic offset, mV
     - 1.24
     - 2.06
     - 2.20
     - 1.61
     - 1.88
   * - lsup_delay, rise and fall, ns
     - 3.31, 3.28
     - 2.65, 2.52
     - 1.69, 1.57
     - 2.55, 2.49
     - 2.04, 1.90
   * - lsdn_delay, rise and fall, ns
     - 0.88, 0.26
     - 0.65, 0.20
     - 0.48, 0.15
     - 0.71, 0.23
     - 0.55, 0.17

Every block works at every crossing and meets every row that its bench carries. Two figures are worth a note. The reset return at slow_hot_low takes 217 ns, which still ends before the refresh starts in clock 5, 250 ns into reset. The switches lose 1.29 fC at fast_hot_low during the bus-edge dip, against the plan's 0.4 fC. That is the leakage of S_trim, whose body is at vss (see the design notes), and it reaches the output as about 0.65 mV on a full-scale pixel, which is why it stays in signoff/pending.

The whole buffer was also read at fast process, 3.0 V and 85 C, where the PMOS output device and its cascode share 0.5 V at full scale (`signoff sim signoff/gribuf.toml readout --corner fast --at vdd=3.0 --at temp=85`, schematic). The full-scale pixel reads 1.65 mV low, the dark pixels 0.43 mV high, within the 4 mV of the readout row.

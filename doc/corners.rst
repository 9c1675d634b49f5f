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

Every figure below is from the schematic (leaf netlists from xschem, estimated wire loads), one run a bench and corner through `signoff sim benches/blocks.toml BENCH --corner slow_hot_low,fast_hot_low,fast_cold_high,ss_passives_bcs,ff_passives_wcs`, which is what `make crossings` runs. The OTA's loop decks (pm_reset, pm_integrate, settle, local_loops) ran on the final OTA, with its local loops compensated. The switch, DAC, comparator and shifter decks ran once the switches had S_trim's body at vss and the DAC its whole half-step unit, and those blocks have not changed since. The comparator ran without mismatch, so its figure is its systematic offset.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
   * - pm_reset, deg (55 at least)
     - 60.0
     - 61.5
     - 62.6
     - 62.0
     - 61.1
   * - pm_integrate, deg (55 at least)
     - 81.9
     - 81.9
     - 81.6
     - 81.9
     - 81.4
   * - local loops, N cell, P cell, N fold, P fold, deg (45 at least)
     - 76.8, 76.0, 65.7, 55.5
     - 61.0, 59.3, 66.4, 51.4
     - 63.1, 60.7, 64.2, 54.3
     - 63.8, 61.8, 64.6, 53.5
     - 77.8, 76.0, 64.6, 55.2
   * - settle, settling time, ns (1500 at most)
     - 317
     - 305
     - 246
     - 281
     - 255
   * - settle, reset return to 0.5 mV, ns
     - 233
     - 206
     - 165
     - 187
     - 189
   * - settle, peak current up, mA (1 at least)
     - 1.14
     - 1.32
     - 1.52
     - 1.28
     - 1.42
   * - settle, peak current down, mA (1 at least)
     - 2.95
     - 3.52
     - 4.32
     - 3.66
     - 3.73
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

Every block works at every crossing and meets every row that its bench carries. Two figures are worth a note. The reset return at slow_hot_low takes 233 ns, which still ends before the refresh starts in clock 5, 250 ns into reset, but with only 17 ns to spare. The switches lost 1.29 fC at fast_hot_low during the bus-edge dip, against the plan's 0.4 fC, most of it S_trim's, whose body is at vss. With S_trim's gate now tied to sum while it is off (see the design notes) the same deck reads 0.48 fC there and 0.49 fC at fast (schematic, run after the table above), nearly all of it S_rst's, about 0.25 mV on a full-scale pixel, and the item stays in signoff/pending.

The whole buffer was also read at fast process, 3.0 V and 85 C, where the PMOS output device and its cascode share 0.5 V at full scale (`signoff sim signoff/gribuf.toml readout --corner fast --at vdd=3.0 --at temp=85`, schematic, before the local loops were compensated). The full-scale pixel reads 1.65 mV low, the dark pixels 0.43 mV high, within the 4 mV of the readout row.

Class AB stage over mismatch
----------------------------

The original buffer lost output current in some units to mismatch, so we ran the settle and power decks over the same 30 fixed seeds at tt and at slow, with the drawn OTA extracted (`make mismatch`, which is `signoff sim benches/mismatch.toml settle power --samples 30`). Its rows hold every seed to the peak current rows (1 mA each way), to a reset return before the refresh starts 250 ns into reset, and to the power row (1000 uW).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, least to greatest (sigma)
     - slow, least to greatest (sigma)
   * - peak current up, mA
     - 1.34 to 1.42 (0.018)
     - 1.24 to 1.31 (0.018)
   * - peak current down, mA
     - 3.48 to 3.58 (0.027)
     - 3.29 to 3.38 (0.024)
   * - reset return to 0.5 mV, ns
     - 184 to 192 (2.0)
     - 187 to 195 (2.1)
   * - settling to 0.05%, ns
     - 247 to 268 (4.9)
     - 245 to 264 (4.7)
   * - power, worst of codes 0, 32 and 63, uW
     - 770 to 837 (15.4)
     - 697 to 759 (14.3)

Every seed meets every row. The peak currents move by under 3% from seed to seed, because each output device is driven by its fold sink as a mirror input and no fixed current stands between them. The power moves more, by up to 46 uW above the nominal 791 uW at tt (seed 28), because the output branch carries six times any mismatch of the fold currents. At the first attempt one power seed at tt stopped in the supply ramp with a timestep too small, which the design notes record with its fix.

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

Crossings in both views
-----------------------

Every figure below is from one `make crossings` of this revision, which runs each bench once at each crossing with every block on its schematic (benches/blocks.toml) and again with the OTA drawn and extracted with capacitance only (benches/blocks_drawn.toml). Each cell gives the schematic figure and then the extracted one. The other blocks are their schematics with estimated wire loads in both views, so the decks without the OTA read the same in both. The table is written by doc/tables/crossings.py from the runs' logs. The comparator ran without mismatch, so its figure is its systematic offset.

.. list-table::
   :header-rows: 1

   * - Bench and figure, schematic / extracted OTA
     - slow_hot_low
     - fast_hot_low
     - fast_cold_high
     - ss_passives_bcs
     - ff_passives_wcs
   * - pm_reset, deg (55 at least)
     - 61.2 / 59.4
     - 62.1 / 60.3
     - 64.0 / 62.2
     - 63.2 / 61.3
     - 62.9 / 61.3
   * - pm_integrate, deg (55 at least)
     - 82.5 / 81.6
     - 82.3 / 81.3
     - 82.4 / 81.5
     - 82.6 / 81.7
     - 82.4 / 81.5
   * - local loops, N cell, P cell, N fold, P fold, deg (45 at least)
     - 76.0, 77.8, 60.9, 56.6 / 80.7, 81.6, 61.7, 55.1
     - 60.0, 60.8, 62.7, 56.1 / 67.1, 66.9, 62.8, 55.8
     - 61.5, 62.0, 60.5, 53.1 / 69.8, 69.0, 60.4, 52.7
     - 62.7, 63.5, 60.8, 53.9 / 69.5, 69.1, 60.9, 53.5
     - 75.9, 76.3, 60.0, 55.0 / 83.2, 83.4, 60.4, 53.4
   * - settle, settling time, ns (1500 at most)
     - 327 / 311
     - 312 / 296
     - 253 / 236
     - 287 / 269
     - 266 / 252
   * - settle, reset return to 0.5 mV, ns (refresh at 250)
     - 234 / 239
     - 199 / 206
     - 152 / 160
     - 180 / 187
     - 181 / 187
   * - settle, peak current up, mA (1 at least)
     - 1.06 / 1.05
     - 1.22 / 1.22
     - 1.44 / 1.42
     - 1.21 / 1.20
     - 1.34 / 1.32
   * - settle, peak current down, mA (1 at least)
     - 2.35 / 2.22
     - 2.84 / 2.65
     - 3.53 / 3.28
     - 2.91 / 2.73
     - 3.03 / 2.85
   * - tgate_charge, leakage at the bus-edge dip, fC
     - 0.06 / 0.06
     - 0.48 / 0.48
     - 0.02 / 0.02
     - 0.01 / 0.01
     - 0.05 / 0.05
   * - dac6_linearity, half step in code steps (0.45 to 0.55)
     - 0.50 / 0.50
     - 0.50 / 0.50
     - 0.50 / 0.50
     - 0.50 / 0.50
     - 0.50 / 0.50
   * - dac6_startup, settling after power-up, us
     - 3.19 / 3.19
     - 3.24 / 3.24
     - 2.68 / 2.68
     - 2.81 / 2.81
     - 2.85 / 2.85
   * - comparator, systematic offset, mV
     - 1.18 / 1.18
     - 1.88 / 1.88
     - 2.26 / 2.26
     - 1.59 / 1.59
     - 1.88 / 1.88
   * - lsup_delay, rise and fall, ns
     - 3.66, 3.65 / 3.66, 3.65
     - 2.95, 2.84 / 2.95, 2.84
     - 1.87, 1.76 / 1.87, 1.76
     - 2.80, 2.76 / 2.80, 2.76
     - 2.26, 2.14 / 2.26, 2.14
   * - lsdn_delay, rise and fall, ns
     - 0.95, 0.29 / 0.95, 0.29
     - 0.69, 0.23 / 0.69, 0.23
     - 0.51, 0.17 / 0.51, 0.17
     - 0.77, 0.26 / 0.77, 0.26
     - 0.58, 0.20 / 0.58, 0.20

Every block works at every crossing and meets every row that its bench carries. The reset return ends before the refresh starts in clock 5, 250 ns into reset, at every crossing, the latest at slow_hot_low (234 ns on the schematic, 239 ns with the OTA extracted). Before the offset-sink output stage and the stronger vcpr reference it took 308 and 313 ns there (design notes, "Refresh reference too weak"). The least upward peak is also at slow_hot_low, 1.05 mA extracted against the 1 mA row, because the narrower PMOS output cascode limits it. The P fold's local loop reads 52.7 deg at fast_cold_high with the OTA extracted, the least of any local loop, against its 45 deg row. The switches lose 0.48 fC at fast_hot_low during the bus-edge dip, against the plan's 0.4 fC, nearly all of it S_rst's, and that item stays in signoff/pending (dr9_leakage).

The whole buffer was also read at fast process, 3.0 V and 85 C, where the PMOS output device and its cascode share 0.5 V at full scale (`signoff sim signoff/gribuf.toml readout --corner fast --at vdd=3.0 --at temp=85`, schematic, before the local loops were compensated and before this revision). The full-scale pixel read 1.65 mV low, the dark pixels 0.43 mV high, within the 4 mV of the readout row.

Class AB stage over mismatch
----------------------------

The original buffer lost output current in some units to mismatch, so we ran the settle and power decks over the same 30 fixed seeds at tt and at slow, with the drawn OTA extracted (`make mismatch`, which is `signoff sim benches/mismatch.toml settle power --samples 30`). Its rows hold every seed to the peak current rows (1 mA each way), to a reset return before the refresh starts 250 ns into reset, and to the power row (1000 uW). The run was made on the offset-sink output stage just before the fixture's supply ramp was drawn through four points (next section), which only moves the solver's time points in the ramp.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, least to greatest (sigma)
     - slow, least to greatest (sigma)
   * - peak current up, mA
     - 1.225 to 1.289 (0.016)
     - 1.124 to 1.185 (0.016)
   * - peak current down, mA
     - 2.74 to 2.84 (0.023)
     - 2.56 to 2.65 (0.021)
   * - reset return to 0.5 mV, ns
     - 181 to 193 (2.7)
     - 188 to 197 (2.2)
   * - settling to 0.05%, ns
     - 241 to 278 (6.8)
     - 237 to 275 (6.8)
   * - power, worst of codes 0, 32 and 63, uW
     - 542 to 589 (12.8), 29 seeds
     - 508 to 553 (12.1)

Every seed that ran meets every row. The peak currents move by under 3% from seed to seed. The power moves by up to 22 uW above the nominal 567 uW at tt (seed 13), so every seed also meets the stretch limit of 600 uW, which this record does not hold. The offset sinks and the fold currents are copies of the same vbp unit, and the output branch carries six times their difference, so the quiescent power spreads about as it did before (sigma 12.8 against 15.4 uW).

One of the 60 power runs failed: at tt, seed 19, the logic's run stopped 225 ns in with a time step too small at a node of the sequencer's standard cells (xlogic.period_next_1), so power_spread reads "not measured" for that seed and `make mismatch` ends with an error. It is the solver trouble with clocked standard cells that the design notes describe for the power deck, met at one seed's draw. The power row in CI runs the nominal sample, which is not affected, and the seed is not mended here.

Trimmed offset over temperature
-------------------------------

`make trim-drift` runs benches/trim_drift.sp over 30 seeds at tt with the drawn OTA: the power-up search at 27 C with the logic, then the offset at the code found, in operating points at 27, 0 and 85 C. On the offset-sink stage with the temperature-tracking DAC reference, 29 seeds ran and their worst drift is 0.229 mV (seed 13), with a mean of 0.094 mV and a sigma of 0.066 mV, against the aim of 1 mV. Seed 20 stopped 39 ns into the supply ramp with a time step too small in the summing node's well diode. The trim deck stopped at the same seed, which is why the fixture's vdd ramp is now drawn through four points. The drift run was not repeated after that change. Most of what is left is a shift of about +0.1 mV from 27 to 85 C that every seed shares, the OTA's own systematic offset moving with temperature, which no DAC coefficient removes.

Before the DAC change the same deck read a worst drift of 0.688 mV over CI's 30 seeds at tt (old output stage, drawn OTA), and 0.696 mV on the dice of the new reference with the old one put back.

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Offset at 27 C, mV
     - at 0 C, mV
     - at 85 C, mV
     - Drift, mV
   * - 1
     - 34
     - +0.142
     - +0.124
     - +0.183
     - 0.041
   * - 2
     - 28
     - +0.018
     - +0.009
     - +0.077
     - 0.060
   * - 3
     - 31
     - +0.263
     - +0.254
     - +0.301
     - 0.037
   * - 4
     - 33
     - -0.004
     - -0.067
     - +0.154
     - 0.158
   * - 5
     - 29
     - -0.061
     - -0.086
     - +0.031
     - 0.092
   * - 6
     - 28
     - -0.087
     - -0.163
     - +0.096
     - 0.183
   * - 7
     - 21
     - +0.198
     - +0.218
     - +0.227
     - 0.029
   * - 8
     - 30
     - -0.043
     - -0.096
     - +0.088
     - 0.132
   * - 9
     - 25
     - -0.122
     - -0.112
     - -0.087
     - 0.035
   * - 10
     - 29
     - -0.027
     - -0.041
     - +0.036
     - 0.063
   * - 11
     - 31
     - -0.012
     - -0.083
     - +0.141
     - 0.153
   * - 12
     - 29
     - -0.180
     - -0.158
     - -0.188
     - 0.022
   * - 13
     - 33
     - -0.142
     - -0.248
     - +0.086
     - 0.229
   * - 14
     - 28
     - -0.056
     - -0.082
     - +0.033
     - 0.090
   * - 15
     - 34
     - -0.110
     - -0.225
     - +0.111
     - 0.221
   * - 16
     - 28
     - -0.051
     - -0.055
     - -0.001
     - 0.050
   * - 17
     - 41
     - +0.033
     - -0.042
     - +0.216
     - 0.184
   * - 18
     - 30
     - +0.042
     - +0.099
     - +0.003
     - 0.057
   * - 19
     - 28
     - +0.086
     - +0.101
     - +0.124
     - 0.038
   * - 20
     - stopped
     -
     -
     -
     -
   * - 21
     - 34
     - +0.184
     - +0.091
     - +0.379
     - 0.195
   * - 22
     - 34
     - +0.154
     - +0.103
     - +0.279
     - 0.125
   * - 23
     - 32
     - +0.052
     - +0.071
     - +0.055
     - 0.019
   * - 24
     - 33
     - +0.008
     - +0.020
     - +0.060
     - 0.051
   * - 25
     - 32
     - +0.105
     - +0.150
     - +0.058
     - 0.047
   * - 26
     - 37
     - -0.113
     - -0.197
     - +0.080
     - 0.193
   * - 27
     - 25
     - +0.053
     - +0.071
     - +0.073
     - 0.020
   * - 28
     - 26
     - -0.236
     - -0.230
     - -0.192
     - 0.043
   * - 29
     - 25
     - -0.286
     - -0.230
     - -0.346
     - 0.059
   * - 30
     - 35
     - +0.115
     - +0.088
     - +0.203
     - 0.088

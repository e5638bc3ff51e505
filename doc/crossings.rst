Crossings
=========

The five locked corners do not reach every combination that the specification's ranges allow. ``make crossings`` runs the shortest bench of each block at 24 crossings: ss and ff at both temperature ends (-40 and 105 C) and both supply ends (1.62 and 1.98 V), sf and fs at both temperature ends at 1.62 V, each with resistors and capacitors both low and high. The corners are in ``benches/crossings.toml``, and the benches are those of ``signoff/tica.toml`` that hold its rows (op, levels, ac, noise, stability, startup, linearity, overload, overload_hard and func). The runs recorded below predate overload_hard. Every run simulates the extracted core with the other blocks as schematics. ``tools/crossings.py`` runs six at once, writes every printed figure to ``build/crossings/table.md`` and marks each figure that misses a row binding at every corner. Offset, power and the spread are rows of the typical corner and are not judged here.

First cut
---------

The first cut missed at four crossings and at the fast hot corner, which is now locked as ff_hot. Each case was mended and is held by a row at every corner.

.. list-table::
   :header-rows: 1

   * - Case
     - Miss
     - Cause and fix
     - Row
   * - ff, 1.62 V, 105 C, resistors low and high
     - zt 61.9 dBOhm, noise 0.58 uA, linearity 16.3 % (low); linearity 9.7 % (high)
     - clamps at rest; see the note on the clamps at the fast hot corner
     - clamp_rest, clamp_share, x_level
   * - ss, 1.62 V, 105 C, resistors low
     - noise 0.409 uA
     - the clamps at 14 uA at rest, as above
     - clamp_rest
   * - ss, 1.62 V, -40 C, resistors high
     - linearity 5.2 %
     - the balun tail; see the note on the balun tail
     - none, because no locked corner has high resistors at -40 C; listed here and held by the crossing run (4.75 % below)
   * - sf, 1.62 V, -40 C
     - replica loop below 0 dB, sum 8 % low
     - the cascode copy's current; see the note on the sink cascode
     - sum_level, sink_headroom

Run of 2026-12-20, first
------------------------

The first run on the mended design with the drawn core (``make crossings``, 2026-12-20, 216 runs, none crashed) had one miss. At sf, 1.62 V, 105 C with low resistors the cascode stood only 16.6 mV over its saturation voltage, against 25 mV in the row sink_headroom, with its sink at 65.6 mV. The cascode copy in the bias block was then made wider, from 1/6 to 1/5.3 of the sink's w/l, which moves about 13 mV from the sink to the cascode. The sink at ff, 1.62 V, 105 C with high resistors, the tightest sink, went from 39.4 to 31.1 mV. Every other figure of that run met its row.

Run of 2026-12-20, second
-------------------------

The second run (``make crossings``, 2026-12-20, started at 21:09, 216 runs) has no miss and no crash. The table gives the worst figure of each bench at each crossing. zt and bw are the worst of the four inputs, dev is the worse of input 1 alone and four inputs sharing, pm the least of the four booster loops and the replica loop, and the margins are over the saturation voltage in the replica, which sees the levels of the four sinks.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt (dBOhm)
     - bw (MHz)
     - noise (uA)
     - dev (%)
     - err (mV)
     - pm (deg)
     - sink, cascode (mV)
     - sum (%)
     - clamp (uA)
   * - ss_cold_1v62_rc_low
     - 72.42
     - 207.4
     - 0.309
     - 2.30
     - 1.55
     - 86.2
     - 61, 138
     - -1.30
     - 1.6e-06
   * - ss_cold_1v62_rc_high
     - 75.07
     - 164.5
     - 0.249
     - 4.75
     - 1.10
     - 86.6
     - 56, 167
     - -1.28
     - 2.8e-07
   * - ss_cold_1v98_rc_low
     - 73.43
     - 222.5
     - 0.312
     - 1.79
     - 2.01
     - 84.4
     - 87, 151
     - -0.84
     - 2.5e-08
   * - ss_cold_1v98_rc_high
     - 76.13
     - 171.3
     - 0.243
     - 3.94
     - 1.41
     - 85.5
     - 70, 192
     - -0.90
     - 2.1e-08
   * - ss_hot_1v62_rc_low
     - 71.92
     - 193.7
     - 0.363
     - 1.50
     - 1.34
     - 87.5
     - 62, 125
     - -0.51
     - 0.11
   * - ss_hot_1v62_rc_high
     - 74.77
     - 151.4
     - 0.284
     - 3.12
     - 0.98
     - 87.6
     - 51, 166
     - -0.57
     - 0.037
   * - ss_hot_1v98_rc_low
     - 72.96
     - 200.5
     - 0.364
     - 1.22
     - 1.72
     - 85.7
     - 81, 139
     - -0.21
     - 0.021
   * - ss_hot_1v98_rc_high
     - 75.80
     - 154.4
     - 0.280
     - 2.53
     - 1.21
     - 86.5
     - 62, 185
     - -0.36
     - 0.018
   * - ff_cold_1v62_rc_low
     - 71.92
     - 215.7
     - 0.300
     - 2.01
     - 1.51
     - 86.5
     - 50, 184
     - +0.14
     - 3.4e-05
   * - ff_cold_1v62_rc_high
     - 74.62
     - 167.5
     - 0.233
     - 4.42
     - 1.06
     - 87.1
     - 41, 216
     - +0.21
     - 2.2e-05
   * - ff_cold_1v98_rc_low
     - 72.96
     - 220.1
     - 0.292
     - 1.59
     - 1.87
     - 85.2
     - 61, 211
     - +0.32
     - 1.3e-05
   * - ff_cold_1v98_rc_high
     - 75.70
     - 170.2
     - 0.225
     - 3.71
     - 1.32
     - 86.1
     - 49, 247
     - +0.31
     - 1.2e-05
   * - ff_hot_1v62_rc_low
     - 71.36
     - 192.7
     - 0.342
     - 1.10
     - 0.97
     - 88.7
     - 40, 232
     - +0.79
     - 0.64
   * - ff_hot_1v62_rc_high
     - 74.29
     - 148.6
     - 0.259
     - 3.06
     - 0.68
     - 88.9
     - 31, 269
     - +0.44
     - 0.48
   * - ff_hot_1v98_rc_low
     - 72.49
     - 195.8
     - 0.337
     - 1.04
     - 1.19
     - 87.0
     - 49, 252
     - +0.48
     - 0.43
   * - ff_hot_1v98_rc_high
     - 75.38
     - 150.9
     - 0.255
     - 2.50
     - 0.82
     - 87.7
     - 38, 292
     - +0.14
     - 0.39
   * - sf_cold_1v62_rc_low
     - 72.26
     - 212.3
     - 0.315
     - 2.35
     - 1.49
     - 86.6
     - 52, 42
     - -0.73
     - 3.9e-07
   * - sf_cold_1v62_rc_high
     - 74.89
     - 165.5
     - 0.248
     - 4.95
     - 1.04
     - 87.0
     - 46, 74
     - -0.74
     - 1.2e-07
   * - sf_hot_1v62_rc_low
     - 71.87
     - 196.0
     - 0.369
     - 1.49
     - 1.31
     - 87.3
     - 53, 30
     - -0.21
     - 0.08
   * - sf_hot_1v62_rc_high
     - 74.68
     - 151.7
     - 0.285
     - 3.12
     - 0.93
     - 87.5
     - 42, 70
     - -0.26
     - 0.045
   * - fs_cold_1v62_rc_low
     - 71.98
     - 211.5
     - 0.297
     - 1.94
     - 1.61
     - 86.8
     - 57, 280
     - -0.39
     - 4.5e-05
   * - fs_cold_1v62_rc_high
     - 74.72
     - 166.3
     - 0.233
     - 4.17
     - 1.16
     - 87.3
     - 48, 313
     - -0.30
     - 1.5e-05
   * - fs_hot_1v62_rc_low
     - 71.19
     - 188.8
     - 0.337
     - 1.14
     - 0.95
     - 90.0
     - 46, 330
     - +1.77
     - 0.65
   * - fs_hot_1v62_rc_high
     - 74.27
     - 147.6
     - 0.256
     - 3.26
     - 0.69
     - 89.8
     - 37, 373
     - +0.98
     - 0.34

Over all 24 crossings, combining stays between 100.7 and 101.4 %, the start-up ratio is 1.000, the reference loop peaks at -3.86 dB at most, the clamp share of a 60 uA pulse is at most 0.12 %, x stays within -0.72 and +0.20 % of the replica's and the balun tail keeps at least 138 mV over its saturation voltage at the 60 uA peak. At sf, 1.62 V, -40 C the replica loop peaks at 47.3 dB (low resistors) and 48.2 dB (high) with 86.6 and 87.0 degrees of margin, and sum sits 0.73 % under its target.

Closest to their limits
-----------------------

- Linearity at sf, 1.62 V, -40 C with high resistors, 4.95 % against 5 %, and 4.75 % at ss with the same conditions. The balun takes most of the compression there, because its tail follows the constant-gm reference (see the note on the balun tail).
- Bandwidth at fs, 1.62 V, 105 C with high resistors, 147.6 MHz against 140 MHz.
- The sum level at fs, 1.62 V, 105 C with low resistors, +1.77 % against 2 %.
- The noise at sf, 1.62 V, 105 C with low resistors, 0.369 uA against 0.4 uA.

Run of 2026-12-21, after the supply rejection work
--------------------------------------------------

The run on the design with the cascodes under M3 and the redrawn core (``make crossings``, 2026-12-21, 240 runs with the psrr bench added, none crashed) has 31 runs with a miss. The table gives the worst figure of each bench at each crossing, in the same way as above, and the worst psrr_db from 10 kHz to 1 GHz.

.. list-table::
   :header-rows: 1

   * - Crossing
     - zt (dBOhm)
     - bw (MHz)
     - noise (uA)
     - dev (%)
     - err (mV)
     - pm (deg)
     - sink, cascode (mV)
     - sum (%)
     - psrr (dB)
   * - ss_cold_1v62_rc_low
     - 73.23
     - 198.0
     - 0.284
     - 1.70
     - 2.51
     - 74.1
     - 76, 119
     - -0.94
     - +9.8
   * - ss_cold_1v62_rc_high
     - 76.38
     - 168.3
     - 0.243
     - 5.91
     - 1.79
     - 77.8
     - 62, 156
     - -0.92
     - +6.6
   * - ss_cold_1v98_rc_low
     - 74.91
     - 231.5
     - 0.317
     - 2.59
     - 3.32
     - 70.1
     - 93, 125
     - -0.35
     - +3.4
   * - ss_cold_1v98_rc_high
     - 77.82
     - 182.7
     - 0.256
     - 5.98
     - 2.33
     - 74.9
     - 74, 165
     - -0.32
     - +6.3
   * - ss_hot_1v62_rc_low
     - 72.99
     - 183.3
     - 0.344
     - 1.02
     - 2.37
     - 73.0
     - 75, 100
     - -0.20
     - +3.4
   * - ss_hot_1v62_rc_high
     - 76.17
     - 153.2
     - 0.284
     - 3.52
     - 1.76
     - 76.8
     - 58, 137
     - -0.12
     - +3.5
   * - ss_hot_1v98_rc_low
     - 74.42
     - 198.6
     - 0.358
     - 1.37
     - 3.06
     - 69.7
     - 90, 97
     - +0.21
     - +2.1
   * - ss_hot_1v98_rc_high
     - 77.45
     - 162.7
     - 0.293
     - 3.33
     - 2.19
     - 74.2
     - 70, 137
     - +0.29
     - +4.3
   * - ff_cold_1v62_rc_low
     - 72.96
     - 212.1
     - 0.297
     - 1.61
     - 2.56
     - 72.9
     - 56, 148
     - +1.06
     - -1.4
   * - ff_cold_1v62_rc_high
     - 76.08
     - 168.9
     - 0.238
     - 5.59
     - 1.84
     - 76.8
     - 45, 180
     - +1.26
     - +1.4
   * - ff_cold_1v98_rc_low
     - 74.58
     - 223.1
     - 0.299
     - 2.35
     - 3.21
     - 68.9
     - 67, 162
     - +1.44
     - -0.8
   * - ff_cold_1v98_rc_high
     - 77.56
     - 177.3
     - 0.241
     - 5.88
     - 2.29
     - 73.6
     - 54, 195
     - +1.62
     - +3.5
   * - ff_hot_1v62_rc_low
     - 72.54
     - 176.0
     - 0.323
     - 0.94
     - 1.88
     - 74.0
     - 47, 181
     - +1.15
     - -1.0
   * - ff_hot_1v62_rc_high
     - 75.83
     - 147.2
     - 0.262
     - 2.94
     - 1.34
     - 77.6
     - 37, 210
     - +1.31
     - -1.0
   * - ff_hot_1v98_rc_low
     - 74.07
     - 191.7
     - 0.335
     - 0.99
     - 2.35
     - 70.7
     - 58, 183
     - +1.40
     - -1.8
   * - ff_hot_1v98_rc_high
     - 77.17
     - 156.9
     - 0.270
     - 3.02
     - 1.66
     - 75.4
     - 46, 215
     - +1.56
     - +1.0
   * - sf_cold_1v62_rc_low
     - 73.13
     - 208.5
     - 0.305
     - 1.77
     - 2.48
     - 73.5
     - 16, 62
     - -0.42
     - +1.8
   * - sf_cold_1v62_rc_high
     - 76.41
     - 168.1
     - 0.248
     - 6.62
     - 1.76
     - 77.0
     - 50, 55
     - -0.41
     - +4.5
   * - sf_hot_1v62_rc_low
     - 73.16
     - 181.0
     - 0.347
     - 1.11
     - 2.35
     - 72.0
     - -5, 61
     - +0.09
     - +2.4
   * - sf_hot_1v62_rc_high
     - 76.36
     - 149.3
     - 0.282
     - 3.89
     - 1.69
     - 75.8
     - 33, 47
     - +0.20
     - +3.4
   * - fs_cold_1v62_rc_low
     - 72.54
     - 212.3
     - 0.293
     - 0.75
     - 2.68
     - 74.1
     - 65, 255
     - +0.71
     - +5.3
   * - fs_cold_1v62_rc_high
     - 75.67
     - 170.5
     - 0.237
     - 4.17
     - 1.97
     - 78.0
     - 53, 286
     - +0.88
     - +2.4
   * - fs_hot_1v62_rc_low
     - 72.19
     - 179.9
     - 0.326
     - 1.10
     - 1.84
     - 75.3
     - 54, 295
     - +1.09
     - -0.6
   * - fs_hot_1v62_rc_high
     - 75.45
     - 150.7
     - 0.263
     - 2.16
     - 1.37
     - 78.9
     - 44, 322
     - +1.37
     - -1.4

Misses
------

- psrr misses at all 24 crossings, with -1.8 to +9.8 dB, as it does at the five locked corners. Its row is recorded as out of reach (see the note on supply rejection). At 100 kHz the output stays at -17.8 to -26.4 dB and at 1 MHz at -14.2 to -22.5 dB.
- Linearity misses at five cold crossings with high resistors: 5.91 % (ss, 1.62 V), 5.98 % (ss, 1.98 V), 5.59 % (ff, 1.62 V), 5.88 % (ff, 1.98 V) and 6.62 % (sf, 1.62 V), against 5 %. The first combiner now has about 1.5 dB more gain, so the balun sees a larger swing, and at -40 C with high resistors the balun takes most of the compression, as it did in the runs of 2026-12-20 (4.95 % at sf and 4.75 % at ss). No locked corner has high resistors at -40 C. These cases are not mended yet.
- The sink cascode of the replica stands 16.5 mV (sf, 1.62 V, -40 C) and -5.2 mV (sf, 1.62 V, 105 C) over its saturation voltage with low resistors, against 25 mV in the row sink_headroom. A probe of the channel's own cascode on the schematics at sf, 1.62 V, 105 C with low resistors gives 8.1 mV, so the replica tells the truth. The sink current that x's level needs rose by 6 % there with the wider M3 and the lower Rs, and the input sits as low as before (0.545 against 0.548 V), so the cascode lost about 17 mV of room to the sink. The cascode copy cannot move room from the sink to the cascode there, because the sink at ff, 1.62 V, 105 C with high resistors has only 36.9 mV. These cases are not mended yet.

Over all 24 crossings, zt stays at 72.19 dBOhm or more and bw at 147.2 MHz or more, the noise reaches 0.358 uA at most, the recovery error 3.32 mV at most, every loop keeps 68.9 degrees or more, combining stays between 99.6 and 100.7 %, the sum level within -0.94 and +1.62 %, x within -0.54 and +0.20 % of the replica's, and the clamps take 0.65 uA at rest at most.


Run of 2026-12-21, with the restorers and the clamps for 20 mA
---------------------------------------------------------------

``make crossings`` was run again on 2026-12-21 (started at 10:13, 360 runs) on the design with a restorer for each
pair and the clamps of 1000/0.18, with the ambient light benches (ac_ambient, func_ambient, ambient_step, burst)
and overload_hard added to the benches of each crossing. Two runs stopped, 36 runs missed a row, and the table is
in ``build/crossings/table.md`` of that run, which is not kept.

Stopped runs
~~~~~~~~~~~~

- The linearity bench stopped at ss, 1.98 V, -40 C with low and with high resistors, where the output still moved
  by 10.1 and 10.6 uV before a pulse, against the bench's 10 uV. The restorer adds this drift after each pulse
  (see the restorer note), and at the five locked corners it stays at 6.6 uV or less. Not mended.

Misses
~~~~~~

- psrr misses at all 24 crossings, with -0.3 to +12.5 dB. Its row is recorded as out of reach.
- Linearity misses at four cold crossings with high resistors: 5.77 % (ss, 1.62 V), 5.47 % (ff, 1.62 V), 5.78 %
  (ff, 1.98 V) and 6.47 % (sf, 1.62 V), as in the run before. The ss, 1.98 V case stopped as above. Not mended.
- The replica's sink cascode stands 16.5 mV (sf, 1.62 V, -40 C) and -5.25 mV (sf, 1.62 V, 105 C) over its
  saturation voltage with low resistors, against 25 mV, as in the run before. Not mended.
- The sum level is 2.01 % off 32/49 of vdd at ff, 1.98 V, 105 C with high resistors, against 2 %. It was 1.97 %
  with the clamps alone.
- With 50 uA of ambient the bandwidth is 138.4 MHz at ss, 1.98 V, -40 C with high resistors and 139.6 MHz at ff,
  1.62 V, 105 C with high resistors, against 140 MHz.
- The ambient step leaves 5.49 mV at ss, 1.62 V, 105 C with high resistors (the locked ss_hot), 7.51 mV at ff,
  1.62 V, 105 C with high resistors and 6.65 mV at fs, 1.62 V, 105 C with high resistors, against 5 mV. The hot
  crossings with high resistors are the slowest for the restorer to take an ambient edge up.

Over all 24 crossings, zt stays at 72.17 dBOhm or more and bw at 141.2 MHz or more, the noise reaches 0.390 uA at
most, the recovery error 4.06 mV at most and after 20 mA 4.26 mV, every loop keeps 52.1 degrees or more, combining
stays between 99.6 and 100.6 % dark and with ambient light, x within -0.37 and +0.21 % of the replica's, the clamps
take 0.23 uA at rest at most, the burst leaves 14.1 mV at most, and a 20 mA pulse takes the input to 1.961 V at
most (ss, 1.98 V, -40 C) and 0.22 V above vdd at most. With 50 uA of ambient light zt stays at 72.42 dBOhm or more.

Run of 2026-12-21, with the booster source of 120/0.35
------------------------------------------------------

``make crossings`` was run again on 2026-12-21 (started at 14:48, 360 runs) on the design of the release run of
14:23, with the booster source of 120/0.35 in 36 fingers and the restorer pair's rx side 7 % wider. No run stopped,
38 runs missed a row, and the table is in ``build/crossings/table.md`` of that run, which is not kept. The linearity
runs at ss, 1.98 V, -40 C that stopped in the run before now finish.

Misses
~~~~~~

- psrr misses at all 24 crossings, with -7.6 to +10.6 dB. Its row is recorded as out of reach.
- Linearity misses at five cold crossings with high resistors: 5.75 % (ss, 1.62 V), 5.89 % (ss, 1.98 V), 5.46 % (ff,
  1.62 V), 5.77 % (ff, 1.98 V) and 6.45 % (sf, 1.62 V), as in the runs before. Not mended.
- The replica's sink cascode stands 13.6 mV (sf, 1.62 V, -40 C) and -5.4 mV (sf, 1.62 V, 105 C) over its
  saturation voltage with low resistors, against 25 mV, as in the runs before. Not mended.
- The bandwidth is 138.9 MHz at ff, 1.62 V, 105 C with high resistors, against 140 MHz. It was 141.2 MHz at worst in
  the run before, and the booster source of 120/0.35 took about 2 MHz from the bandwidth at the hot corners (146.6
  against 148.6 MHz at ss_hot in the release runs). Not mended.
- With 50 uA of ambient the bandwidth is 139.1 and 137.6 MHz at ss, -40 C with high resistors (1.62 and 1.98 V),
  139.6 MHz at sf, 1.62 V, -40 C with high resistors and 137.8 MHz at ff, 1.62 V, 105 C with high resistors, against
  140 MHz.
- The ambient step leaves 6.81 mV at ff, 1.62 V, 105 C and 6.26 mV at fs, 1.62 V, 105 C, both with high resistors,
  against 5 mV. The locked ss_hot, which is ss at 1.62 V and 105 C with high resistors, gives 4.53 mV.

Over all 24 crossings, zt stays at 72.17 dBOhm or more, the noise reaches 0.387 uA at most, the recovery error
4.01 mV at most and after 20 mA 4.19 mV, every loop keeps 52.2 degrees or more, combining stays between 99.6 and
100.6 % dark and with ambient light, x within -0.39 and +0.20 % of the replica's, sum within -0.92 and +1.99 % of
its target, the clamps take 0.23 uA at rest at most, the burst leaves 14.1 mV at most, and a 20 mA pulse takes the
input to 1.96 V at most and 0.22 V above vdd at most. With 50 uA of ambient light zt stays at 72.46 dBOhm or more.

Crossings
=========

The five locked corners do not reach every combination that the specification's ranges allow. ``make crossings`` runs the shortest bench of each block at 24 crossings: ss and ff at both temperature ends (-40 and 105 C) and both supply ends (1.62 and 1.98 V), sf and fs at both temperature ends at 1.62 V, each with resistors and capacitors both low and high. The corners are in ``benches/crossings.toml``, and the benches are those of ``signoff/tica.toml`` that hold its rows (op, levels, ac, noise, stability, startup, linearity, overload and func). Every run simulates the extracted core with the other blocks as schematics. ``tools/crossings.py`` runs six at once, writes every printed figure to ``build/crossings/table.md`` and marks each figure that misses a row binding at every corner. Offset, power and the spread are rows of the typical corner and are not judged here.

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

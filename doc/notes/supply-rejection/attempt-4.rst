Supply rejection, attempt 4
===========================

Change
------
The booster source xmp of each input is a pfet_01v8 of 120/0.35 in 36 fingers of 3.33 um, in place of 240/0.7 in 24 fingers of 10 um, at the same current. Its copies in the bias block have the same finger width: the booster diode copy is 10/0.35 in three fingers (still 1/12) and the replica's booster source 6.67/0.35 in two. In the drawn core the row of xd2 and xmp keeps its former height, so the routes of x to the centre strip stay where they were, and the mid route crosses xmp's diffusion below its gate pad, where the former route would have run into the pad and shorted mid to pboost. The redrawn core passes DRC and LVS (``signoff run signoff/core.toml``, 2026-12-21, SIGNOFF PASS, 8,484 um2, core_bw 222.3 MHz at ss_hot). Before that run, its netlist from ``signoff extract signoff/core.toml core`` was compared device by device with the former one's terminals, and the two differ only in xmp's 36 fingers against 24.

Why
---
The path split (Supply rejection, section Paths) showed the input stages' own supply as the largest path above 100 MHz at four corners: the booster source and the pboost line alone give +4.2 to +10.7 dB on the schematics. At tt most of it is capacitive. The booster source's drain junction and its gate-drain overlap tie boost to vdd and pboost, so a ripple on vdd moves M1's gate, and from there the input and M1's current. Half the width and half the length leave about half of that capacitance and keep the saturation voltage, which matters at ss_cold, where the device has 0.19 V across it.

Result
------
psrr_db, the worst from 10 kHz to 1 GHz, with the frequency of the worst point. The schematic figures come from the clean runs of ``make psrr-paths``, the extracted ones from ``signoff sim signoff/tica.toml psrr op --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` after ``make gds``, both on 2026-12-21. The design before the change is the design of attempt 3 with the clamps of 1000/0.18 and the dc restorers, run the same way on the same day.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - schematic, before
     - -1.1 (479 MHz)
     - +1.6 (380 MHz)
     - +11.7 (331 MHz)
     - -4.5 (603 MHz)
     - -3.0 (380 MHz)
   * - schematic, attempt 4
     - -14.8 (1 GHz)
     - -8.7 (302 MHz)
     - +10.3 (288 MHz)
     - -8.7 (302 MHz)
     - -3.5 (229 MHz)
   * - extracted core, before
     - +4.0 (457 MHz)
     - +5.4 (363 MHz)
     - +12.5 (331 MHz)
     - +2.3 (575 MHz)
     - +1.3 (398 MHz)
   * - extracted core, attempt 4
     - -3.4 (417 MHz)
     - -1.2 (331 MHz)
     - +10.6 (275 MHz)
     - -5.7 (479 MHz)
     - -1.9 (288 MHz)

The other rows on the extracted core, before and after, at tt, ss_hot, ss_cold, ff_cold and ff_hot: nominal figures of ``signoff sim signoff/tica.toml op levels ac psrr noise stability linearity overload power --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``, 2026-12-21, with ``--samples 0`` for the design before the change. Every row that these benches feed is met after the change, as before, except noise_stretch and x_level_a_mismatch and x_level_b_mismatch, which were missed before too (below).

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - Design
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - zt_db (at least 70)
     - before
     - 75.47
     - 76.17
     - 73.23
     - 74.58
     - 72.51
   * -
     - attempt 4
     - 75.47
     - 76.17
     - 73.23
     - 74.58
     - 72.51
   * - bw_mhz (at least 140)
     - before
     - 180.4
     - 148.6
     - 185.4
     - 215.0
     - 169.2
   * -
     - attempt 4
     - 178.6
     - 146.6
     - 185.6
     - 213.3
     - 167.2
   * - in_ua (at most 0.4)
     - before
     - 0.324
     - 0.311
     - 0.299
     - 0.323
     - 0.344
   * -
     - attempt 4
     - 0.323
     - 0.310
     - 0.307
     - 0.322
     - 0.341
   * - pm_deg, least (at least 45)
     - before
     - 56.2
     - 60.7
     - 58.1
     - 52.1
     - 61.0
   * -
     - attempt 4
     - 56.2
     - 60.7
     - 58.1
     - 52.1
     - 61.0
   * - dev_pct (at most 5)
     - before
     - 2.78
     - 3.45
     - 1.54
     - 2.30
     - 1.13
   * -
     - attempt 4
     - 2.78
     - 3.46
     - 1.56
     - 2.30
     - 1.13
   * - err_mv of recovery (at most 5)
     - before
     - 2.93
     - 1.99
     - 2.99
     - 3.95
     - 2.31
   * -
     - attempt 4
     - 2.94
     - 2.00
     - 3.02
     - 3.97
     - 2.32
   * - p_mw (at most 15 at tt)
     - before
     - 8.64
     - 6.70
     - 8.79
     - 11.19
     - 9.07
   * -
     - attempt 4
     - 8.51
     - 6.56
     - 8.50
     - 11.10
     - 9.00
   * - sum_err_pct (within 2)
     - before
     - +0.68
     - -0.09
     - -0.91
     - +1.46
     - +1.41
   * -
     - attempt 4
     - +0.68
     - -0.09
     - -0.91
     - +1.45
     - +1.40
   * - sink_margin_mv (at least 25)
     - before
     - 65.3
     - 58.0
     - 75.8
     - 67.0
     - 47.4
   * -
     - attempt 4
     - 65.3
     - 58.0
     - 75.7
     - 67.1
     - 47.5

The rows that were missed before stay missed, each a little closer to its limit. noise_stretch gives 0.341 uA at ff_hot against 0.25 uA (0.344 uA before). x_level_a_mismatch and x_level_b_mismatch, at 3 sigma of 30 samples against 1 %, give 1.78, 1.82, 1.63, 1.83 and 2.23 % for pair a and 1.72, 1.74, 1.64, 1.80 and 2.10 % for pair b at the five corners, against 2.14, 2.05, 2.00, 2.28 and 2.44 % and 2.28, 2.32, 2.08, 2.36 and 2.95 % before (``signoff sim signoff/tica.toml levels --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2`` with its samples, 2026-12-21). ``signoff sim signoff/tica.toml func startup --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0 -j 2`` on the same day meets function_tt, function (99.7 to 100.5 %) and startup at every corner after the change. The benches offset, overload_hard, threshold, one_cell, burst, the ambient benches and the model were not run for this attempt.

Why it fell short
-----------------
After the change ``make psrr-paths`` (2026-12-21, schematics) gives +0.4, +1.8, +8.4, -0.7 and -3.0 dB for the input stages' supply alone and -0.4, -0.8, -0.1, -0.5 and -4.2 dB above 100 MHz for the first combiners' supply alone, at tt, ss_hot, ss_cold, ff_cold and ff_hot. With cells of 0.02 pF the input stages' part falls to -8.1, -6.7, +0.5, -9.3 and -11.7 dB, so what is left of it goes through the cells. At tt, ss_hot and ff_cold the second path, x against M3's source, is now as large: with cells of 0.02 pF the whole gives +1.5, +0.9 and +0.5 dB there on the schematics and +2.1, +1.8 and +1.1 dB on the extracted core, so the two paths cancel in part. At ss_cold the input still moves 0.08 V/V with vdd from dc to 300 MHz, nearly as before, because that part of the ripple is conducted and not coupled. The booster source sits at its saturation edge there, so its current follows its source-drain voltage, and M1, with little room of its own, lets the input follow x. The cells turn that ripple into current as before, and ss_cold stays 30 dB above the row. The drawn core adds 22 fF from each boost node to vdd, which the schematic does not carry. In a copy of the extracted deck with those capacitors set to zero by hand the figure falls from -3.4 to -10.5 dB at tt, while at ss_cold it moves by 0.2 dB. ff_hot keeps -14.0 and -13.5 dB at 1 and 10 MHz on the extracted core, which does not come through the cells and which no change here touches.

The supply-path patches of ``make psrr-paths`` (``benches/variants/psrr_ripple_*.patch``) were made against commit
60fedd4. The bias filters have since become mos gates with a mim over each, and the lines that the patches move to
their own supplies changed with them, so the patches no longer apply and ``make psrr-paths`` stops with "does not
apply" until they are made again on the present filters.

With the clamps, the second combiner, the low-pass and the balun drawn and extracted, the row gives +11.53 dB at
ss_cold (signoff run of 2026-12-21 started at 19:52). ``signoff sim`` of psrr at ss_cold on the same day, with one
leaf at a time put back on its schematic, gives +10.55 dB with the clamps on theirs and +11.48, +11.77 and
+11.59 dB with the low-pass, the balun and the second combiner on theirs. The rise comes with the drawn clamps,
whose wiring adds about 0.33 pF from each input to its return and the substrate. How that capacitance adds to the
ripple was not run down.

Clamp at a 20 mA pulse
======================

Cause
-----
Each clamp was a pfet_01v8 100/0.15 in its own n-well on the input, sized for the 2 mA overload, and it needs more than 1.6 V of vsg to take 20 mA. A 20 mA bench pulse on input 1 (``benches/overload_hard.sp``) took the input to 2.18 V at ff_hot and to 2.37 V at ss_cold. That is above the 1.98 V that the gate of the booster M2 may see, and up to 0.75 V above vdd, where the p-well of M1, which is tied to the input, forward-biases against its deep n-well at vdd.

Fix
---
The clamp is now 1000/0.18 and the replica's copy 250/0.18, a quarter of it as before. The gate line, its generator and the n-well on the input are unchanged.

The clamp is longer than before because the threshold of the pfet_01v8 rolls off at 0.15 um. At ff_hot and at the clamp's rest level, a 0.15 um device leaks about 50 times more for each um than a 0.18 um one. A 400/0.15 clamp holds the input to 1.83 V at ss_cold, but it takes 2.6 uA at rest at ff_hot, where the inputs rest 37 mV below the replica input, so the replica's copy does not follow it. x then sits 0.90 % off the replica's at ff_hot and 1.56 % off at ff, 1.98 V, 105 C with high resistors, against the 1 % of the row x_level. The 1000/0.18 clamp takes 0.13 uA at rest at ff_hot.

The rows in_peak, in_over_vdd and recovery_hard hold the input and the output error of the 20 mA pulse at every corner.

.. list-table::
   :header-rows: 1

   * - Figure
     - Clamp
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Input peak (V)
     - 100/0.15
     - 2.308
     - 2.368
     - 2.374
     - 2.216
     - 2.183
   * -
     - 1000/0.18
     - 1.721
     - 1.664
     - 1.818
     - 1.719
     - 1.490
   * - Input peak over vdd (V)
     - 100/0.15
     - +0.508
     - +0.748
     - +0.754
     - +0.236
     - +0.563
   * -
     - 1000/0.18
     - -0.079
     - +0.044
     - +0.198
     - -0.261
     - -0.130
   * - Output error 30 ns after the pulse (mV)
     - 100/0.15
     - 2.65
     - 1.95
     - 2.74
     - 3.46
     - 2.20
   * -
     - 1000/0.18
     - 3.01
     - 2.10
     - 3.01
     - 3.99
     - 2.43

The price is capacitance on the input. At rest the clamp's gate and drain junction give 0.84 pF against 0.08 pF before. The noise rises by 7 to 12 % (0.348 uA at ff_hot against 0.323 uA), the bandwidth falls by 1 to 4 % (151.7 MHz at ss_hot against 153.2 MHz), the error 30 ns after a 2 mA pulse rises by up to 0.63 mV (3.84 mV at ff_cold), and the worst supply rejection rises from +9.8 to +12.4 dB at ss_cold. After a 3 mA pulse the input takes 1.5 to 2 ns longer to return to within 0.1 mV of rest, so the threshold bench now spaces its pulses 20 ns apart. During the 20 mA pulse the charge of the conducting clamp's channel lifts the shared gate line by 70 to 82 mV, which the width allows for.

The closest case lies outside the locked corners. At ss, 1.98 V, -40 C the gate line sits about 140 mV higher than at 1.62 V, and the input reaches 1.961 V with low resistors and 1.934 V with high ones, against 1.98 V.

A clamp of 400/0.15 in an n-well on vdd was also simulated. Its body effect at rest cuts its leakage, it adds almost no noise at ss_hot and ff_hot, and it holds the input to 1.79 V at ss_cold and 1.95 V at ss, 1.98 V, -40 C. It was not taken, because it moves the n-well and raises the worst supply rejection at tt from +2.0 to +8.4 dB.

The figures come from ``signoff sim signoff/tica.toml BENCH --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 3 --samples 0`` on the extracted core of 2026-12-21, before and after the change, and the crossing case from ``signoff sim benches/crossings.toml overload_hard --corner ss_cold_1v98_rc_low,ss_cold_1v98_rc_high`` of the same day.

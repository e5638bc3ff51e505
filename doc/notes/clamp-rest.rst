Clamps conducting at rest at the fast hot corner
================================================

Cause
-----
The clamp gate was set by a clamp copy whose source sat 20 kohm times 10 uA under the replica's M1 gate. A clamp at rest therefore kept a margin of vgs1 less that drop, about 0.45 V at tt. At ff, 1.62 V, 105 C with low resistors vgs1 falls and the reference current rises, so the margin collapsed and each clamp took 45 uA at rest. The replica had no clamp, so that current flowed through M1 and R1 unseen, pulled x 27 % further below vdd than the replica's and put both M3 in triode. The levels bench on the first cut (`signoff sim` of `benches/levels.sp` at ff_hot on the landed circuits, 2026-12-20) gives clamp_rest_ua 45.4, sum_err_pct +18.6 and x_err_pct +27.4, and the linearity bench a clamp share of 5.0 % of a 60 uA pulse.

Fix
---
The clamp copy's source now sits one follower vsg above the replica input. The follower is a pfet_01v8 with its gate on the replica input and its own n-well, run at the copy's current density, so a clamp at rest sits near zero vsg at every corner and turns on once its input rises by about one threshold. The follower's gate draws no current from the replica. A clamp at a quarter of the size sits on the replica input, so whatever the clamps take at rest is seen by the replica loop as well.

The signoff run of 2026-12-20 on the drawn core gives at most 0.64 uA at rest (ff_hot), a clamp share of at most 0.09 % of a 60 uA pulse, a sum level within -1.30 and +0.79 % of 5/7 of vdd, and x within 0.28 % of the replica's, at the five corners. The rows clamp_rest, clamp_share, sum_level and x_level hold these at every corner. The price is a higher clamp level. During the 2 mA pulse the input now rises by 0.68 V (ff_hot) to 0.94 V (ss_cold) before the clamps take 1.6 to 1.8 mA, against about 0.4 V in the plan, which brings the input to within 30 mV of a 1.62 V supply at ss_cold. The sink still returns the input in time, and the overload bench gives at most 1.9 mV at 30 ns after the peak at every corner (schematic runs of 2026-12-20, which print in_rise_mv and clamp_peak_ma).

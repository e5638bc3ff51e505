Transimpedance spread under mismatch
====================================

The spread is the largest less the smallest 10 MHz transimpedance of the four inputs in one mismatch sample. Its stretch limit is 0.6 dB at 3 sigma of 30 samples at tt. Inputs of one pair share R1 and M3, so the spread comes from the matching of R1, Rs and M3 between the two first combiners and from the sinks, whose mismatch moves x against the replica and with it the current of M3.

Each attempt below is the ac bench with 30 mismatch samples at tt on the schematic netlists, with the default seed (`signoff sim` with `--samples 30`, 2026-12-20), on the bias block with the follower-set clamp threshold and the sink-following cascode gate.

.. list-table::
   :header-rows: 1

   * - Attempt
     - R1 of each pair
     - Rs of each pair
     - Spread, 3 sigma
   * - first cut, for comparison
     - one unit, w 2 um, l 5.53 um
     - one unit, w 4 um, l 2 um
     - 0.716 dB
   * - R1 from units
     - four units, two in series by two in parallel
     - one unit
     - 0.331 dB
   * - R1 and Rs from units (the design)
     - four units, two in series by two in parallel
     - four units, two in series by two in parallel
     - 0.355 dB

R1 sets the spread. Four units give four times the area at the same value, which halves the resistor's mismatch, and the spread falls to about half. Rs from units moves the figure within the scatter of 30 samples. M3 was not resized, because its threshold mismatch at 160 by 0.35 um is well below a millivolt. The same units match the replica in the bias block, which holds x at its target on the drawn core.

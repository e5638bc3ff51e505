Planted faults
==============

Each planted fault is a patch in ``tests/faults/`` that signoff applies to a copy of the project. Its first lines
say that it is a deliberate test bug. Each was tried once in a copy before it was listed as a ``[[fault]]``.

.. list-table::
   :header-rows: 1

   * - Fault
     - Patch
     - Configuration
     - Caught by
   * - Start-up devices (xsp, xsn, xsi) left out of the reference
     - ``startup_device_removed.patch``
     - ``signoff/tica.toml``
     - spec:startup
   * - Keeper copy hung from divider tap d8 in place of d6, so the keeper engages about 0.15 V under the rest
       level of sum at 1.8 V
     - ``keeper_wrong_tap.patch``
     - ``signoff/tica.toml``
     - spec:model
   * - Restorer integrator drawn 1.8 um on a side in place of 18 um, 6.5 fF in place of 0.65 pF
     - ``restorer_cap_side.patch``
     - ``signoff/tica.toml``
     - spec:stability
   * - One gate finger of M3a contacted to xb
     - ``m3_gate_finger.patch``
     - ``signoff/core.toml``
     - lvs
   * - The clamp drawn without its n-tap ring, so its n-well floats
     - ``clamp_body_untied.patch``
     - ``signoff/clamp.toml``
     - lvs
   * - The metal 1 resistor marker over rwa alone, which shorts ib to sum
     - ``comb2_marker_missing.patch``
     - ``signoff/comb2.toml``
     - lvs
   * - One link across two units of the low-pass resistor
     - ``lpf_unit_shorted.patch``
     - ``signoff/lpf.toml``
     - lvs
   * - The two sides of the restorer's error pair drawn with their widths exchanged
     - ``restore_pair_swapped.patch``
     - ``signoff/restore.toml``
     - lvs
   * - One unit of xlp contacted to outn's drop
     - ``balun_load_unit.patch``
     - ``signoff/balun.toml``
     - lvs
   * - Unit xd10 of the supply divider shorted from head to head
     - ``bias_divider_unit_shorted.patch``
     - ``signoff/bias.toml``
     - lvs

Trials
------

Both circuit faults were tried on 2026-12-20 in a copy of the work tree, with ``signoff sim`` on the schematics
at the five corners.

- Without the start-up devices, the reference current after the supply ramp was 7.6e-6 of its operating point
  at tt, 2.5e-8 at ss_cold and 1.5e-7 at ff_cold. At ss_hot and ff_hot leakage started the reference and the
  ratio was 1.000, so the fault is caught at three corners.
- With the keeper on d9, the model error was 1.17 dB at tt and 1.46 dB at ff_cold, and 0.18 to 0.84 dB at the
  other corners. In the clean schematic run it was 0.17 to 0.42 dB. Both runs took the static curve from one dc
  sweep. The fit now takes it from separate operating points (``model/decks/chain.sp``), because a dc sweep of
  the extracted core falls back to gmin stepping at every point.

When the keeper moved to d6 with the new level of sum (32/49 of vdd), the patch was written again against d8. It
was tried on 2026-12-21 in a copy of the work tree with ``signoff sim signoff/tica.toml model --schematic`` at tt
and ff_cold, and gave 1.85 dB at both, against 0.17 to 0.19 dB clean.

The restorer fault was tried on 2026-12-21 in the work tree, with ``signoff sim signoff/tica.toml stability
--schematic`` at tt and ff_cold on the restorer with a 0.55 pF integrator drawn at a tenth of its side. The
restorer loops' phase margin with 50 uA of ambient fell to 24.1 deg at ff_cold, against 49 deg clean, and the row
missed. A first version of this fault, the error pair's inputs swapped and aimed at
spec:ambient_zt, was not caught: with the loop's sign reversed the ac_ambient bench found no transimpedance at
0 uA and stopped at four corners, and a run that stops is no catch.

Run with the leaves drawn
-------------------------

In ``signoff run signoff/tica.toml`` of 2026-12-21 started at 19:52 (the core, the clamps, the second combiner,
the low-pass and the balun extracted, the restorers and the bias block on their schematics), the start-up fault gave
a ratio of 2.5e-8 at ss_cold and missed the row at three corners. The keeper fault gave a model error of 0.68 to
1.92 dB (1.92 at ss_hot), outside its limit at four corners. The restorer fault gave a phase margin of 24.3 deg at
ff_cold, with five loops under the limit. In a run of the same day with the restorers and the bias block extracted
too (started at 18:44), none of the three was caught, because the patches change the schematics and the rows
simulated the unchanged layouts. The whole circuit therefore simulates these two leaves from their schematics
until the faults are drawn into their layouts as well.

The layout faults of the leaves were each caught by LVS in ``signoff run`` of their configurations on 2026-12-21.

Release run
-----------

In ``signoff run signoff/tica.toml --release`` of 2026-12-21 started at 14:23 (extracted core, with the booster
source of 120/0.35 and the restorer pair's rx side 7 % wider), the start-up fault gave a ratio of 2.5e-8 at ss_cold
and missed the row at three corners. The keeper fault on d8 gave a model error of 0.71 to 1.94 dB (1.94 at ss_hot),
outside its limit at four corners, against 0.13 to 0.37 dB in the clean run. The restorer fault gave a phase margin
of 24.3 deg at ff_cold, with five loops under the limit, against at least 52.2 deg in the clean run.

The release run of 2026-12-20, before the keeper moved, is kept below.

In ``signoff run signoff/tica.toml --release`` of 2026-12-20 (extracted core), the start-up fault gave a ratio of
2.5e-8 at ss_cold and missed the row at three corners. The keeper fault gave a model error of 1.29 dB at ff_cold
and 1.14 dB at tt, and 0.20 to 0.90 dB at the other three, against 0.19 to 0.47 dB in the clean run. Its worst
gap is at 250 uA, where the transistors' peak at ff_cold fell from 707 to 612 mV while the model gave 710 mV.
The keeper is a weak follower, so even from d9 it only softens the peaks above 120 uA and the margin over the
1 dB limit is small (0.14 dB at tt, 0.29 dB at ff_cold).

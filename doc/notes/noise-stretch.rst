Noise stretch
=============

The specification's stretch row asks for 0.25 uA of input-referred noise at every corner. The design after the supply rejection work gives 0.284 to 0.323 uA on the extracted core (release run of 2026-12-21) and 0.298 to 0.342 uA on the schematics, ff_hot the worst in both. Three attempts were made on that design. Each is a patch in ``benches/variants/``, applied by ``make noise-attempts`` to a copy of the project and compared there with the clean project, with the schematics in both trees. Every figure below comes from the run of ``make noise-attempts`` of 2026-12-21 on the design as released. The patches were made against commit 0c655e8. Since then the booster source has been redrawn at 120/0.35 and the clamp widened, so the patches of attempts 1 and 3, which change those lines, no longer apply, and ``make noise-attempts`` stops with "does not apply" until they are made again on the present design.

Where the noise comes from
--------------------------
The noise_devices probe splits the output noise by block. Referred to the input through the 10 MHz transimpedance, the clean design gives at tt and ff_hot:

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uA)
     - ff_hot (uA)
   * - Booster (m2, its source and load)
     - 0.196
     - 0.193
   * - Sink and its cascode
     - 0.177
     - 0.190
   * - R1
     - 0.085
     - 0.100
   * - Photodiode series resistors
     - 0.079
     - 0.084
   * - Balun
     - 0.071
     - 0.109
   * - M1
     - 0.056
     - 0.067
   * - Rs
     - 0.051
     - 0.061
   * - M3
     - 0.047
     - 0.065
   * - Total
     - 0.313
     - 0.342

The booster's voltage noise moves the input node, and the 2 pF cell turns it into a current that rises with frequency. The sinks' noise current adds to the photocurrent directly. Together they carry about two thirds of the noise power. Gain added after the first combiner does not help, because it lowers only the noise of the stages behind it.

Attempts
--------
The table gives in_ua at each corner, then the bandwidth at ss_hot and the power at tt. The clean design is 0.313, 0.299, 0.298, 0.315 and 0.342 uA at tt, ss_hot, ss_cold, ff_cold and ff_hot, with 160.9 MHz at ss_hot and 8.6 mW.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
     - bw at ss_hot (MHz)
     - power (mW)
   * - 1, booster at twice its current
     - 0.280
     - 0.266
     - 0.273
     - 0.285
     - 0.313
     - 157.2
     - 12.2
   * - 2, R1 at 1.65 kohm
     - 0.268
     - 0.253
     - 0.258
     - 0.271
     - 0.279
     - 149.8
     - 7.9
   * - 3, both
     - 0.239
     - 0.223
     - 0.235
     - 0.245
     - 0.254
     - 145.7
     - 11.5

1. The booster's m2, source and load, and their copies in the bias block, are made twice as wide, so the booster runs at twice its current at the same densities. The booster's share falls by 29 % at tt and ff_hot, because m2's gm doubles while the source's noise current grows only with its square root. The noise falls by 9 to 11 %, and the power rises by 3.6 mW.
2. R1 and its copy in the replica are made half as large again, so the replica loop sets two thirds of the sink current. The sinks and R1 put less noise current on x, and the transimpedance rises by 3.5 dB. The source capacitor of M3 grows from 1.0 to 1.8 pF to hold part of the bandwidth. The noise falls by 14 to 18 %, but x's pole moves down and the bandwidth falls by 7 to 11 %.
3. Both at once meet 0.25 uA at four corners on the schematics and miss it by 3.5 nA at ff_hot. The bandwidth at ss_hot falls to 145.7 MHz.

Why the row stays open
----------------------
In the release run of 2026-12-21 the extracted core gave 5.5 % less noise at ff_hot and 4.8 % less bandwidth at ss_hot than the schematics (0.323 against 0.342 uA, 153.2 against 160.9 MHz). Attempt 3 would then give about 0.24 uA at ff_hot, but only about 139 MHz at ss_hot, so it would trade a stretch row for the specification's bandwidth row. Attempt 2 would keep about 143 MHz, 3 MHz above the row, and still miss the stretch with about 0.26 uA, and attempt 1 leaves about 0.30 uA. The noise that remains comes from the sink current that x's level needs and from the booster's current source, whose gm is set by the headroom under vdd at ss_cold. Lowering either costs the bandwidth at ss_hot, which has 13 MHz in hand on the extracted core. None of the attempts is kept, and the row stays in signoff/pending with the figure of the release run.

Noise stretch
=============

The specification's stretch row asks for 0.25 uA of input-referred noise at every corner. The design after the supply rejection work gives 0.293 to 0.340 uA on the schematics (ff_hot the worst), and the extracted core adds a few percent. Three attempts were made on that design. Each is a patch in ``benches/variants/``, applied by ``make noise-attempts`` to a copy of the project and compared there with the clean project, with the schematics in both trees. Every figure below comes from the run of ``make noise-attempts`` of 2026-12-21.

Where the noise comes from
--------------------------
The noise_devices probe splits the output noise by block. Referred to the input through the 10 MHz transimpedance, the clean design gives at tt and ff_hot:

.. list-table::
   :header-rows: 1

   * - Block
     - tt (uA)
     - ff_hot (uA)
   * - Booster (m2, its source and load)
     - 0.190
     - 0.191
   * - Sink and its cascode
     - 0.174
     - 0.189
   * - R1
     - 0.084
     - 0.100
   * - Photodiode series resistors
     - 0.077
     - 0.083
   * - Balun
     - 0.070
     - 0.106
   * - M1
     - 0.054
     - 0.066
   * - Rs
     - 0.050
     - 0.061
   * - M3
     - 0.046
     - 0.065
   * - Total
     - 0.305
     - 0.340

The booster's voltage noise moves the input node, and the 2 pF cell turns it into a current that rises with frequency. The sinks' noise current adds to the photocurrent directly. Together they carry about two thirds of the noise power. Gain added after the first combiner does not help, because it lowers only the noise of the stages behind it.

Attempts
--------
The table gives in_ua at each corner, then the bandwidth at ss_hot and the power at tt. The clean design is 0.305, 0.293, 0.293, 0.308 and 0.340 uA at tt, ss_hot, ss_cold, ff_cold and ff_hot, with 157 MHz at ss_hot and 8.6 mW.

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
     - 0.274
     - 0.261
     - 0.268
     - 0.280
     - 0.310
     - 153.5
     - 12.2
   * - 2, R1 at 1.65 kohm
     - 0.262
     - 0.248
     - 0.254
     - 0.266
     - 0.277
     - 146.7
     - 7.9
   * - 3, both
     - 0.234
     - 0.220
     - 0.231
     - 0.241
     - 0.251
     - 142.9
     - 11.5

1. The booster's m2, source and load, and their copies in the bias block, are made twice as wide, so the booster runs at twice its current at the same densities. The booster's share falls by 29 % at tt and ff_hot, because m2's gm doubles while the source's noise current grows only with its square root. The noise falls by 8 to 11 %, and the power rises by 3.6 mW.
2. R1 and its copy in the replica are made half as large again, so the replica loop sets two thirds of the sink current. The sinks and R1 put less noise current on x, and the transimpedance rises by 3.5 dB. The source capacitor of M3 grows from 1.0 to 1.8 pF to hold part of the bandwidth. The noise falls by 13 to 19 %, but x's pole moves down and the bandwidth falls by 7 to 11 %.
3. Both at once meet 0.25 uA at four corners on the schematics and miss it by 1.4 nA at ff_hot. The bandwidth at ss_hot falls to 142.9 MHz.

Why the row stays open
----------------------
The drawn core adds about 7 % of noise and takes about 9 % of bandwidth against the schematics (0.342 against 0.32 uA and 151 against 166 MHz in the signoff run of 2026-12-20). Attempt 3 would then give about 0.27 uA at ff_hot and about 130 MHz at ss_hot, so the specification's bandwidth row would fail for a stretch row that is still missed. The noise that remains comes from the sink current that x's level needs and from the booster's current source, whose gm is set by the headroom under vdd at ss_cold. Lowering either costs the bandwidth at ss_hot, which has about 10 MHz in hand. None of the attempts is kept, and the row stays in signoff/pending with the figure of the release run.

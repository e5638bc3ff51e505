Supply rejection, attempt 3
===========================

Change
------
The design as built: a cascode of 160/0.35 (pfet_01v8) whose gate line comes from a cascode copy under a divider tap and is filtered to vdd through 3 Mohm and 10 pF, 1.0 pF on M3's source, the booster source a pfet_01v8 of 240/0.7, the low-pass at 1 Mohm and 8 pF with its bottom plate on 9/14 of vdd through 250 kohm and 12 pF, the ncas mirror four times wider, and the replica loop's error amplifier on an nfet pair.

Result
------
psrr_db, the worst from 10 kHz to 1 GHz, on the schematics (``signoff sim signoff/tica.toml psrr --schematic`` on the final netlists, 2026-12-21) and on the extracted core (``signoff run signoff/tica.toml --release``, 2026-12-21):

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - schematic
     - -1.4
     - +0.3
     - +8.9
     - -5.9
     - -6.5
   * - extracted core
     - +2.0
     - +3.5
     - +9.8
     - -0.8
     - -1.0

On the extracted core the output stays at -18.3 to -25.0 dB at 100 kHz and -14.0 to -20.8 dB at 10 MHz. The worst point lies between 360 and 530 MHz at every corner. The input still moves 0.024 V/V at tt and 0.086 V/V at ss_cold, and the layout adds about 26 fF from each booster output to vdd.

Supply rejection, attempt 1
===========================

Change
------
A cascode under each M3, first a pfet_01v8_lvt and then a pfet_01v8 of 280/0.35 with its gate line filtered to vdd. R4 at 1.3 kohm, I3 near 0.45 mA, M3 at 240/0.35 and Rs at 200 ohm. The booster source a pfet_01v8 of 240/0.5 in place of the lvt 96/0.35. No capacitor on M3's source, and the low-pass on vss as before.

Result
------
``signoff sim signoff/tica.toml psrr --schematic`` at the five corners, 2026-12-21. psrr_db, the worst from 10 kHz to 1 GHz:

.. list-table::
   :header-rows: 1

   * - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - +7.6
     - +8.7
     - +13.9
     - +7.8
     - +6.0

The output fell to -13 to -20 dB between 1 and 10 MHz, against about -1 dB before. The replica loop still put vdd's ripple on sum near 30 kHz (about +1 dB at the output), and above 30 MHz the input's ripple through the 2 pF cells and x's lag behind vdd set the figure. The bandwidth at ss_hot fell from 168 to 141 MHz on the schematics, because the cascode's drain loads sum.

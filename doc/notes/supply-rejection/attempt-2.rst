Supply rejection, attempt 2
===========================

Change
------
Attempt 1, with a 2.4 pF MIM capacitor from M3's source to vss and the low-pass capacitor's bottom plate on a copy of the loop's ripple (24/35 of vdd through a filter matched to nsink's). The cascode gate came from a copy of M3's current through a copy of Rs and a cascode copy at five times its density.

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
   * - +12.4
     - +12.1
     - +0.3
     - +11.9
     - +7.7

The capacitor made src lag vdd more than x does everywhere but at ss_cold, where the input's ripple is largest, so the peak near 100 MHz grew at four corners. It gave back the bandwidth (174 MHz at ss_hot). Between 30 kHz and 1 MHz the output stayed near -10 dB, because the cascode gate line followed vdd at only 0.87 V/V below its filter corner and the copy of the loop's ripple did not match its filter.

Supply rejection
================

Cause
-----
The design signed off on 2026-12-20 passed a ripple on vdd to the differential output almost whole. With the inputs dark and 1 V of ac on vdd, the output moved -0.6 to -1.3 dB at 1 and 10 MHz and +5.5 to +10.3 dB at 100 MHz, with a peak of +9.7 to +15.7 dB, at all five corners on the schematics. The psrr bench and its row (at most -20 dB from 10 kHz to 1 GHz) were added with this work. Runs of the bench found five paths:

- M3, a 0.35 um lvt device, has an output resistance of about 6 kohm against R4's 2.2 kohm, so its current followed its source-drain voltage and sum moved 0.40 V/V. The balun takes that as signal, because its reference is filtered.
- The replica loop holds the replica's sum at a divider tap of vdd, and the sinks follow it through the 53 kHz nsink filter, so between the low-pass corner (20 kHz) and about 600 kHz sum followed vdd (output near +1 dB at 30 kHz).
- The booster source's output conductance moved the input 0.03 to 0.12 V/V, the most at ss_cold, where it had 0.19 V across it and sat at its saturation edge. Through the 2 pF cells that ripple becomes a current that rises with frequency, the same on all four inputs.
- x follows vdd through R1 but lags it above a few tens of megahertz, because of its capacitance to ground (the drains of both M1), while M3's source follows vdd through Rs. M3's gate-source voltage then moves.
- The first cascode gate line below followed vdd only at 0.72 to 0.87 V/V below its filter corner, so M3's drain moved against its source.

Fix
---
- A pfet_01v8 cascode under each M3 (160/0.35, regular vt because its gate level is free, with gm ro of 19 to 31 against 4 to 6 for lvt at that length). R4 fell to 1.3 kohm, so sum keeps the 1.3 kohm that R4 and both M3 gave before. I3 rose to about 0.45 mA to hold the level, M3 grew to 240/0.35 and Rs fell to 200 ohm, so x keeps its room. Sum now rests at 32/49 of vdd, which leaves M3 and the cascode about 0.48 V at 1.62 V. The keeper is twice as wide, because it must hold sum against 1.2 mA once both M3 are cut off, and it hangs from 6/14 of vdd.
- The cascode gate (pcas) comes from a copy of the cascode at its own density under a divider tap at 0.20 of vdd below vdd. The loop holds I3 Rs at a fixed share of vdd (32/49 Rs over 2 R4), and M3 needs about the same room at every corner, so one tap gives both. The tap follows vdd at 0.8 V/V, so pcas is filtered to vdd through 3 Mohm and 10 pF (5 kHz), well under the nsink filter, and the replica loop takes out what is left below that.
- The low-pass capacitor's bottom plate sits on a copy of the ripple that the loop puts on sum: 9/14 of vdd through the same kind of filter as nsink. The balun then sees the same ripple on both inputs. With the bottom plate on a filtered node the low-pass capacitor sees that node's capacitor in series with it during an overload, so the low-pass is now 1 Mohm and 8 pF (same 8 us), which keeps the recovery row's error at 3.1 mV at ff_cold on the schematics instead of 4.4 mV.
- The booster source is a pfet_01v8 of 240/0.7 (it was an lvt 96/0.35), with its copies in the bias block alike.
- A 1.0 pF MIM capacitor from M3's source to vss puts a zero near 800 MHz into M3's transconductance, which makes src lag a ripple as x does and wins back the bandwidth that the cascode took at sum.
- The ncas generator's pfet mirror is four times wider, because it sat in triode at ss_cold and carried vdd onto the sink cascodes' gate line.
- The replica loop's error amplifier now compares 7/8 of the replica's sum with 8/14 of vdd. Its pfet pair had no room for its tail at that level (13 mV across the tail at ss_cold), so it is an nfet pair with a pfet mirror, on 5 uA, which keeps the loop's phase margin at 69 degrees or more.

Attempts
--------
Each attempt is recorded in ``doc/notes/supply-rejection/``, and the psrr row names the three records. Each step was run with ``signoff sim signoff/tica.toml psrr --schematic`` at the five corners on 2026-12-21. The figure is psrr_db, the worst from 10 kHz to 1 GHz.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Before
     - +10.9
     - +12.0
     - +15.7
     - +10.9
     - +9.7
   * - 1, cascode and booster source
     - +7.6
     - +8.7
     - +13.9
     - +7.8
     - +6.0
   * - 2, with a 2.4 pF source capacitor and the bottom-plate copy
     - +12.4
     - +12.1
     - +0.3
     - +11.9
     - +7.7
   * - 3, the design above
     - -1.4
     - +0.3
     - +8.9
     - -5.9
     - -6.5

Step 1 took the low and middle frequencies to -13 to -20 dB, but left the loop's ripple near 30 kHz and the input's above 30 MHz. Step 2 removed most of the former, while 2.4 pF at src overcompensated x's lag everywhere but ss_cold. On the schematics step 3 holds the output under -19 dB from 10 kHz to 10 MHz at tt, ss_hot and ff_cold. It reaches -15.3 dB at 10 MHz at ss_cold, and -16.1 to -16.7 dB from 300 kHz to 30 MHz at ff_hot, about 2.5 dB worse there than before the error amplifier moved to the nfet pair (runs of ``signoff sim signoff/tica.toml psrr --schematic`` of 2026-12-21). On the extracted core (release run of 2026-12-21) it gives +2.0, +3.5, +9.8, -0.8 and -1.0 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, with -18.3 to -25.0 dB at 100 kHz and -14.0 to -20.8 dB at 10 MHz. The drawn booster source adds about 26 fF from each booster output to vdd, and the drawn bias lines couple a little between them.

Why the row stays open
----------------------
Above about 30 MHz the ripple on the four inputs sets the figure. The input moves 0.024 V/V at tt and 0.086 V/V at ss_cold. At tt about half of it comes through M1's output conductance, because x follows vdd and the input holds only to within 1/(gm1 (1 + A)), and half through the booster source, which takes most of it at ss_cold. At 300 MHz each 2 pF cell turns 0.024 V/V into 90 uA/V, and four of them at the transimpedance there (about 2.8 kohm at tt, past the -3 dB point) give about 0 dB. For -20 dB the input would have to move ten times less. M1 has 0.14 V across it at ss_cold, so it cannot be cascoded, and the booster source has no room for a cascode there either. A quiet supply for the four input stages, from a regulator, is the fix that remains, and it is not part of this design. The row stays in signoff/pending with the figure of the release run.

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
- The booster source is a pfet_01v8 of 240/0.7 (it was an lvt 96/0.35), with its copies in the bias block alike. Attempt 4 made it 120/0.35 (below).
- A 1.0 pF MIM capacitor from M3's source to vss puts a zero near 800 MHz into M3's transconductance, which makes src lag a ripple as x does and wins back the bandwidth that the cascode took at sum.
- The ncas generator's pfet mirror is four times wider, because it sat in triode at ss_cold and carried vdd onto the sink cascodes' gate line.
- The replica loop's error amplifier now compares 7/8 of the replica's sum with 8/14 of vdd. Its pfet pair had no room for its tail at that level (13 mV across the tail at ss_cold), so it is an nfet pair with a pfet mirror, on 5 uA, which keeps the loop's phase margin at 69 degrees or more.

Attempts
--------
Each attempt has its own record (Supply rejection, attempts 1 to 4), and the psrr row names the four records. Each step was run with ``signoff sim signoff/tica.toml psrr --schematic`` at the five corners on 2026-12-21. The figure is psrr_db, the worst from 10 kHz to 1 GHz.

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
   * - 3, with the clamps of 1000/0.18 and the dc restorers
     - -1.1
     - +1.6
     - +11.7
     - -4.5
     - -3.0
   * - 4, the booster source at 120/0.35
     - -14.8
     - -8.7
     - +10.3
     - -8.7
     - -3.5

Step 1 took the low and middle frequencies to -13 to -20 dB, but left the loop's ripple near 30 kHz and the input's above 30 MHz. Step 2 removed most of the former, while 2.4 pF at src overcompensated x's lag everywhere but ss_cold. On the schematics step 3 holds the output under -19 dB from 10 kHz to 10 MHz at tt, ss_hot and ff_cold. It reaches -15.3 dB at 10 MHz at ss_cold, and -16.1 to -16.7 dB from 300 kHz to 30 MHz at ff_hot, about 2.5 dB worse there than before the error amplifier moved to the nfet pair (runs of ``signoff sim signoff/tica.toml psrr --schematic`` of 2026-12-21). On the extracted core (release run of 2026-12-21) it gives +2.0, +3.5, +9.8, -0.8 and -1.0 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, with -18.3 to -25.0 dB at 100 kHz and -14.0 to -20.8 dB at 10 MHz. The drawn booster source adds about 26 fF from each booster output to vdd, and the drawn bias lines couple a little between them.

With the clamps of 1000/0.18 and the dc restorers the same design gives +4.0, +5.4, +12.5, +2.3 and +1.3 dB on the extracted core, as the last release run of 2026-12-21 did. Step 4 shrinks the booster source (Supply rejection, attempt 4) and gives -3.4, -1.2, +10.6, -5.7 and -1.9 dB there (``signoff sim signoff/tica.toml psrr op --corner tt,ss_hot,ss_cold,ff_cold,ff_hot -j 2``, 2026-12-21), with every other row that its benches feed as before.

Paths
-----
A ripple reaches the output through every block that hangs from vdd, and the paths largely cancel in pairs: x follows vdd through R1 while M3's source follows it through Rs, and the booster source's source follows vdd while its gate follows pboost. The paths are therefore split by branch of the supply. In a patched copy each branch hangs from vdd through its own 0 V source, and the ripple is applied to one group of branches at a time, so the five groups add up (as complex figures) to the whole. The groups are the input stages (each booster source and the pboost line's generator and capacitor), the first combiners (R1, Rs, the wells of M3 and its cascode, and the pcas line's tap, generator and capacitor), the rest of the bias block (reference, replica loop, nsink, ncas, ntail, vkeep, vclamp and the low-pass's bottom plate), the two dc restorers, and the back end (the keeper, the balun and the comparator's load). A second copy also shrinks each photodiode cell's junction to 0.02 pF, which leaves the ripple on the inputs almost no current to make.

The figures come from ``make psrr-paths`` on the schematics (the cells alone also on the extracted core) on 2026-12-21, on the design of attempt 3 with the clamps of 1000/0.18 and the dc restorers. Each entry is psrr_db, the worst from 10 kHz to 1 GHz, with the frequency of that point. For the first combiners and the rest of the bias block the worst lies near 30 kHz, where the two cancel through the replica loop, so their worst above 100 MHz is given as well.

.. list-table::
   :header-rows: 1

   * - Ripple on
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - everything, schematic
     - -1.1 (479 MHz)
     - +1.6 (380 MHz)
     - +11.7 (331 MHz)
     - -4.5 (603 MHz)
     - -3.0 (380 MHz)
   * - everything, extracted core
     - +4.0 (457 MHz)
     - +5.4 (363 MHz)
     - +12.5 (331 MHz)
     - +2.3 (575 MHz)
     - +1.3 (398 MHz)
   * - everything, cells of 0.02 pF, schematic
     - +2.4 (398 MHz)
     - +2.3 (363 MHz)
     - -1.0 (692 MHz)
     - +1.1 (501 MHz)
     - -3.2 (724 MHz)
   * - everything, cells of 0.02 pF, extracted core
     - +3.1 (417 MHz)
     - +3.3 (363 MHz)
     - +0.8 (631 MHz)
     - +1.9 (525 MHz)
     - -1.0 (631 MHz)
   * - input stages
     - +4.2 (550 MHz)
     - +5.3 (437 MHz)
     - +10.7 (417 MHz)
     - +2.9 (692 MHz)
     - -1.2 (525 MHz)
   * - input stages, cells of 0.02 pF
     - -2.9 (871 MHz)
     - -1.8 (661 MHz)
     - +3.7 (692 MHz)
     - -4.3 (1 GHz)
     - -8.1 (871 MHz)
   * - first combiners
     - +2.0 (32 kHz), -0.6 (603 MHz)
     - +0.2 (24 kHz), -1.0 (316 MHz)
     - +3.0 (44 kHz), +0.5 (347 MHz)
     - +4.5 (46 kHz), -0.7 (871 MHz)
     - +2.6 (30 kHz), -4.3 (1 GHz)
   * - first combiners, cells of 0.02 pF
     - +3.2 (380 MHz)
     - +3.0 (302 MHz)
     - +3.0 (44 kHz), -2.8 (794 MHz)
     - +4.5 (46 kHz), +2.3 (525 MHz)
     - +2.6 (30 kHz), -3.3 (912 MHz)
   * - rest of the bias block
     - +1.6 (33 kHz), -17.6 (200 MHz)
     - -0.2 (24 kHz), -19.5 (158 MHz)
     - +2.3 (42 kHz), -18.1 (219 MHz)
     - +4.2 (44 kHz), -15.9 (251 MHz)
     - +2.4 (30 kHz), -20.1 (182 MHz)
   * - dc restorers
     - -27.7 (275 MHz)
     - -30.0 (229 MHz)
     - -31.0 (275 MHz)
     - -25.6 (331 MHz)
     - -31.6 (288 MHz)
   * - back end
     - -23.8 (363 MHz)
     - -24.9 (288 MHz)
     - -24.4 (437 MHz)
     - -23.1 (457 MHz)
     - -24.7 (398 MHz)

Above 100 MHz the input stages dominate at tt, ss_hot, ss_cold and ff_cold, and most of what they give goes through the cells: with cells of 0.02 pF their part falls by 6 to 9 dB. At ss_cold the input follows vdd by about 0.08 V/V from dc to 300 MHz, so that ripple is conducted, not coupled. After attempt 4 the first input moves 0.083 V/V at 1 MHz at ss_cold on the schematics. The input stages' own supply alone gives 0.049 V/V of it, because the booster source there has 0.19 V across it and sits at its saturation edge, and the first combiners' supply alone 0.033 V/V, because x follows vdd and M1, with 0.14 V of its own, lets the input follow x (in_ripple_at_1meg of ``make psrr-paths`` after attempt 4, 2026-12-21). At tt the input follows by much less, 0.025 V/V at 1 MHz (same run), and a larger share of the input stages' path is coupled rather than conducted: the booster source's drain junction and gate overlap tie boost to vdd and pboost, and the drawn core adds 26 fF from boost to vdd and 12 fF from boost to pboost. Halving that capacitance was worth 7 to 14 dB at tt (Supply rejection, attempt 4). The second path, x against M3's source, shows with cells of 0.02 pF: +2.3 to +3.2 dB near 300 to 500 MHz at tt, ss_hot and ff_cold, and under -2.8 dB at ss_cold and ff_hot. At tt it is about as large as the input stages' path and of opposite sign, so the whole gives -1.1 dB there and shrinking the cells alone makes tt worse, not better. The restorers, the back end and the bias block's own lines stay under -16 dB above 100 MHz. The clamps hang from no supply, so they take part only as capacitance on the inputs, which no run here split off.

Why the row stays open
----------------------
Attempt 4 took the coupled part of the input stages' path down with a smaller booster source: on the extracted core the figure fell by 2 to 8 dB at every corner, to -5.7 to -1.2 dB at tt, ss_hot, ff_cold and ff_hot and +10.6 dB at ss_cold. The conducted part is left. At ss_cold the input still follows vdd by 0.08 V/V, and each 2 pF cell turns that into about 0.3 mA per volt of ripple at 300 MHz, the same on all four inputs, which the transimpedance turns into +10 dB at the output. For -20 dB the input would have to move about thirty times less at ss_cold. M1 has 0.14 V across it at ss_cold, so it cannot be cascoded, and the booster source has no room for a cascode either. In exploratory runs on the schematics, a pboost line held to vdd by a 1 nF capacitor added to the psrr deck by hand took 0.014 V/V off the input at ss_cold on the design before attempt 4 (about 1 dB), and on a first version of attempt 4 a booster current lowered by a sixth (a wider booster diode copy) took 1.7 dB more at ss_cold for 0.011 uA more noise at ff_hot. Neither was kept. On the drawn core the 22 fF from each boost node to vdd cost a further 7 dB at tt (-3.4 dB against -10.5 dB with them set to zero by hand in a copy of the extracted deck), though not at ss_cold. ff_hot keeps -13.5 dB at 10 MHz on the extracted core, which does not come through the cells (it stays with cells of 0.02 pF). A quiet supply for the four input stages, from a regulator, is the fix that remains, and it is not part of this design. The row stays in signoff/pending with the figure of attempt 4 on the extracted core.

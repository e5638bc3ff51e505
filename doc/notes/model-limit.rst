Output limit of the channel model
=================================

Cause
-----
The first fit took the output limit from a dc sweep of the balun alone, with sum driven by a source. At the hot
corners the output saturates well before the balun does, because the first combiner's M3 runs out of current
(the sum falls by at most 264 mV at ff_hot). The model then gave 923 mV at 250 uA where the transistors gave
755 mV at ss_hot, and 817 against 571 mV at ff_hot, so the model row missed by 1.74 and 3.10 dB (schematic runs
of 2026-12-20).

Attempts
--------
A second fit added a dc sweep of the core alone, with ia and ib held at the rest level of sum, and chained it
with the balun. Held at a fixed level, M3 sees none of the fall of sum across its own output resistance, which
loads sum in the circuit. The core alone compressed to 0.87 of its slope at 120 uA where the whole circuit, driven
slowly, gave 0.98, so the model now fell below the transistors by up to 1.15 dB at ff_hot.

Fix
---
The limit and its knee are fitted from the static output of the whole signal path (bias, core, clamps, second
combiner, balun and comparator load) for dc inputs up to 300 uA, with ref held at the rest level of sum and the
keeper held off. The model row gives 0.17 to 0.42 dB on the schematics and 0.19 to 0.47 dB on the extracted core
(release run of 2026-12-20).

The static curve is taken from separate operating points. A dc sweep of the extracted core fell back to gmin
stepping at every point and took about 3 minutes for each input, against 16 to 29 s for the 18 operating
points. On the schematics, a ``save`` of two nodes before the sweep caused the same fallback.

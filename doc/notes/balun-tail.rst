Balun tail at high resistors and -40 C
======================================

Cause
-----
The balun tail was a copy of the constant-gm reference, whose current falls as the square of the resistor value. At ss, 1.62 V, -40 C with high resistors the tail fell to 0.26 mA while the swing of sum grew with the resistors. A 60 uA pulse then steered most of the tail, and the linearity bench gave 5.2 % from the best-fit line against the 5 % limit. Input 1 alone compressed by 6.3 % at 60 uA, of which the sum node took 2.5 % and the balun the rest (a bench that reads the peaks of x, sum and the output, 2026-12-20, schematic). This is a crossing, not a locked corner.

Attempts
--------
A tail mirrored from a second copy of the replica's M3, so that it follows vdd over a poly resistor like the swing of sum, gave 3.7 % at the crossing. At 0.49 mA at tt it also raised the offset to 14.3 mV at 3 sigma and lowered the transimpedance at ff_hot to 70.6 dBOhm, because the tail no longer rises at the fast hot corner. It was not kept.

Fix
---
The constant-gm tail is 10 % larger (0.44 mA at tt, 176 um wide), and the degeneration resistors are 12 um wide at the same 460 ohm so that the offset does not grow with it. The linearity bench at the crossing gives 4.70 %, and the locked corners keep their margins (schematic runs of 2026-12-20). The crossing run records the figure on the drawn core.

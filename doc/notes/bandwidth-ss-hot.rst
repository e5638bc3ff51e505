Bandwidth at ss_hot
===================

Cause
-----
With R4 at 3.6 kohm the sum node, loaded by both M3 drains, the balun gates, the keeper and the low-pass resistor, set a pole near 190 MHz at ss_hot. The booster load, copied at full size, gave an input impedance of 95 ohm at tt and 150 ohm at ss_hot in an ac run of the first cut. The ac bench on the first full circuit gave 142 MHz at ss_hot against the 140 MHz limit, with nothing left for the drawn core. The larger balun pair that the offset needed (see the note on the balun offset) then added its gate capacitance to the sum node.

Fix
---
The gain was moved out of the two slow nodes, since the transimpedance had more than 3 dB in hand:

- R4 lowered to 2.2 kohm, with the replica's copy scaled alike, so sum stays at 5/7 of vdd with more current in M3.
- R1 lowered to 1.1 kohm, which raises the sink current through the replica and with it gm1.
- The booster load copy halved to 32 um, which raises the booster gain to 3.7 at tt, and lowers the input impedance to 57 ohm at tt and 86 ohm at ss_hot.
- The balun loads raised to 1.9 kohm.

The signoff run of 2026-12-20 gives 166 MHz at ss_hot and at least 72.2 dBOhm at every corner. Its ac bench also prints the booster gain and input impedance of input 1. With the core drawn, the signoff run of 2026-12-20 on its extracted netlist gives 151.4 MHz at ss_hot against 166 MHz on the schematic. The difference is the wiring of the core (1144 fF in all, 55 fF on each x).

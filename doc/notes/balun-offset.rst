Balun offset
============

Cause
-----
The low-pass gives both balun inputs the same DC level, so the output offset is the balun's own. With a 40/0.3 lvt pair (12 um2) and 3 um wide degeneration and load resistors, the offset bench of the first full circuit gave a sigma of 7.1 mV over 30 samples at tt, so 3 sigma reached 21 mV against the 15 mV limit.

Fix
---
The degeneration and load resistors were made 6 um wide, which alone gave 6.0 mV in the same bench, and the pair was made 80/0.5 (40 um2), which gave 3.7 mV. The larger pair costs bandwidth on the sum node, which the note on the bandwidth at ss_hot takes up.

When the tail was raised to 0.44 mA for the linearity at high resistors and -40 C (see the note on the balun tail), 3 sigma rose from 11.9 to 13.6 mV, because the degeneration resistors carry the tail current and their mismatch sets an offset in proportion to it. Wider loads (8 um) moved it only to 13.5 mV, while degeneration resistors of 12 by 15.7 um, four times the area at the same 460 ohm, brought it to 11.3 mV (offset bench, 30 samples at tt, schematic, 2026-12-20). The signoff run of 2026-12-20 on the drawn core gives -7.7 to 9.0 mV for the mean and 3 sigma of 30 samples.

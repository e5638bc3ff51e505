M1 body effect and the booster headroom
=======================================

Cause
-----
With the booster output at vgs2 + vgs1 and a pfet source above it, the supply must hold both gate-source voltages and the pfet's saturation edge. With M1's body at vss, its source sits 0.6 to 0.7 V above the body and its threshold rises by about 0.13 V, which took the booster output to about 1.5 V at ss_cold and left the pfet source at 1.62 V no room.

Fix
---
M1 sits in its own p-well inside a deep n-well, with its body tied to its source (the input). The first cut carried the p-well to deep n-well junction as a 40 fF estimate on the input. The drawn core has the deep n-well, and Magic extracts the junction, so the estimate is gone from rgc.sp. M1 and M2 are 64 um wide lvt devices in weak inversion. The op bench (`signoff sim signoff/tica.toml op --corner ss_cold`, 2026-12-20) gives the booster output at 1.41 V at ss_cold, which leaves 0.21 V across the pfet source.

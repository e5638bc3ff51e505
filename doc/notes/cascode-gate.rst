Sink cascode in triode
======================

Cause
-----
The cascode gate was first taken from a 2/0.5 diode fed with 20 uA, ten times the cascode's current density. ncas came out at 1.53 V in an operating point of the first cut at tt, which put the cascode's source 0.03 V below the input, with the cascode in triode and the sink's noise and the input swing unshielded.

Fix
---
The cascode copy is now 8/0.5 at 20 uA, the cascode's own density, standing on 15 kohm (0.3 V) that copies the sink's degeneration and saturation edge. The op bench (`signoff sim signoff/tica.toml op --corner tt`, 2026-12-20) gives 0.18 V across the sink at tt.

Sink current at the cold corners
-------------------------------
The copy's current came from the constant-gm reference, while the sink current follows the replica loop and rises to 0.42 mA at ss_cold. There the cascode's gate-source voltage grew and the op bench (`signoff sim signoff/tica.toml op --corner ss_cold`, 2026-12-20) left only 65 mV across the sink, 150 mV short of its saturation voltage. At sf, 1.62 V, -40 C the sink fell into deep triode, the replica loop's gain stayed below 0 dB at every frequency, and sum settled 8 % below its target.

A sink copy at a tenth of the sink now sits on the sink gate and feeds the cascode copy through a pfet mirror, so the copy's current follows the sink current at every corner. The cascode copy is a diode-connected sink copy at a sixth of the sink's w/l over its own degeneration copy. Its vgs of vth plus about 2.4 overdrives leaves each sink about 1.7 overdrives less the cascode's body effect, which follows the sink's saturation voltage instead of its current. The levels bench of 2026-12-20 (five corners, schematic) gives at least 50 mV over the saturation voltage for the sink (ff_hot) and 126 mV for the cascode, and the stability bench at sf, 1.62 V, -40 C gives the replica loop a peak gain of 47.9 dB and 86.7 degrees of margin. The row sink_headroom holds the sink and the cascode at every corner.

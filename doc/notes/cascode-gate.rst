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

A sink copy at a tenth of the sink now sits on the sink gate and feeds the cascode copy through a pfet mirror, so the copy's current follows the sink current at every corner. The cascode copy is a diode-connected sink copy over its own degeneration copy, at 1/5.3 of the sink's w/l. Its vgs of vth plus about 2.3 overdrives leaves each sink a fixed share of its saturation voltage above the edge, which follows the overdrive instead of the current, and the cascode the rest of the room under the input. At first the copy was 1/6 of the sink's w/l, and the crossing run of 2026-12-20 left the cascode only 16.6 mV over its saturation voltage at sf, 1.62 V, 105 C with low resistors, against 25 mV. At 1/5.3 the two margins are balanced between that crossing and ff_hot with high resistors, where the sink is the tighter one.

The signoff run of 2026-12-20 on the drawn core gives at least 39.9 mV over the saturation voltage for the sink (ff_hot) and 138 mV for the cascode (ss_cold) at the five corners, and the stability bench at sf, 1.62 V, -40 C gives the replica loop a peak gain of 47 dB and 87 degrees of margin. The row sink_headroom holds the sink and the cascode at every corner, and the crossing run records them at every crossing.

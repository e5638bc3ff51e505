DC restorer
===========

Ambient light takes its share of each input's fixed sink, so M1 carries less, x rises and M3 loses current. With
50 uA of dc into every input the transimpedance fell to 63.9 dBOhm at ss_hot on the extracted core (``signoff sim``
of the ac_ambient bench, 2026-12-21). Each pair now has a restorer (``circuits/restore.sp``) that holds its x at
the replica's rx by adding sink current at the pair's two inputs.

Circuit
-------

An nfet_01v8 pair compares x with rx. Its tail, 0.5 to 0.9 uA from an lvt pfet on rx, clips the error, so that a
pulse or an overload can move the integrator at no more than the tail current. The pair drives a symmetrical load
(an lvt pfet mirror on each side and an nfet mirror) into 0.65 pF on ctl, which is the gate of one nfet sink at
each input of the pair. The rx side of the pair is 5 % wider, so the loop holds x 2 to 4 mV above rx.

A dark pair's x sits within about 1 mV of rx at every corner, below that target, so a dark restorer turns its sinks
off. ctl then rests on a floor: a follower holds it where a copy of the sinks carries 11 to 20 nA, and the sinks
carry 17 to 66 nA (schematic, 2026-12-21). From there an ambient edge reaches the sinks' working range after a small swing of ctl. The
sinks are near weak inversion for the same reason.

The loop is broken between ctl and the sinks' gate, which are separate ports joined in ``circuits/tica.sp``, and
the stability bench probes it with 50 uA of ambient on every input. It crosses over at 0.9 to 2.2 MHz with 52 to
61 deg of phase margin (last release run of 2026-12-21).

Failures met on the way
-----------------------

All figures below are on the schematic netlists, from ``signoff sim`` runs of 2026-12-21.

- A restorer whose pair was stacked over a copy of M3 on x, so that its tail would fall as x rose, added 11 to
  90 uV of drift to the settle checks of the linearity and func benches, against their 10 uV. The copy let a normal
  pulse move the tail, and the pair's source then settled over tens of nanoseconds and pulled x back through the
  pair's gate. The tail is now a fixed current.
- A pair of 8 um2 still moved the output by up to 11.9 uV 20 ns after a 60 uA pulse at ss_hot, with the sinks held
  off, because the charge that its gate takes from x during the pulse returns afterwards. The pair is 4 um2, which
  gives at most 6.6 uV at any corner.
- A 100 kohm and 0.5 pF filter between x and the pair moved the same charge back to x more slowly and changed
  nothing.
- With regular-vt pfet mirror diodes the pair had 10 mV of drain room at ff_hot and its gain collapsed, so x stood
  28 to 60 mV above rx with 50 uA of ambient. The diodes are lvt.
- A grounded integrator behind a Miller stage had no systematic offset but wound up in the dark: its internal node
  ran to the rail, and an ambient step waited about 5 us for it, which left 49 to 138 mV of error 10 us after the
  rising edge. A grounded integrator needs no anti-windup, and its offset against the level of ctl is 1 to 2 mV.
- A floor where the sinks carried about 1 uA moved the output by 10 to 12 uV after pulses at ss_cold and ff_cold,
  because the floor returns from a pulse's push with a time constant of microseconds. The floor is tens of nA.
- Sinks in strong inversion (8/2) needed 0.37 V of ctl swing at ff_hot from the floor to 50 uA, which left 24 to 40 mV
  of error at 10 us. The sinks are 16/1.
- With 0.55 pF in place of 0.65 pF the ambient step met its row at every corner (4.2 mV at ss_hot, extracted core),
  but the threshold bench's ladder of pulses 20 ns apart pushed the dark restorer off its floor faster than it
  returns, and input 1 stood 0.11 mV off its rest level before the eighth pulse at ss_cold, against the bench's
  0.1 mV. The integrator stays at 0.65 pF, where the ambient step misses by 0.49 mV at ss_hot.

Open
----

- The restorer only adds sink current. A pair whose x sits below the replica's on a dark die keeps that mismatch,
  0.6 % at one sigma from the sinks, R1 and the replica, so x_level under mismatch is 2.1 to 2.3 % at 3 sigma
  against 1 % at tt (extracted core). Three versions that trimmed both ways from a standing current of a few
  microamps in the dark were tried on the way: each responded to the pulses of the linearity and func benches
  (drift of 10 to 91 uV against the 10 uV of their checks) or, slowed down to avoid that, missed the ambient step by
  up to 24 mV.
- The hold while x is far from the replica is not built. A comparator of a copy of M3 on x against an eighth of it
  on rx, coupled through 70 fF to a switch on the tail, never tripped: its output stayed within 30 mV of vss during
  a 2 mA pulse. With 50 uA of ambient on both inputs of a pair, a 2 mA pulse leaves the output 10 to 51 mV off its
  baseline 30 ns after the peak, and 22 to 56 mV at 100 ns. Most of it builds up after the pulse, while the pair's
  mirrors settle, so a hold would have to last about 100 ns past the overload. A dark restorer rests on its floor, so the dark rows recovery, recovery_hard and
  burst are not moved.
- The error is clipped at the tail current, which is the pair's full swing of about 2nVt (65 to 90 mV), not at
  20 mV.

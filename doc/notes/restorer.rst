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
each input of the pair. The rx side of the pair is 7 % wider, so the loop holds x 3 to 4 mV above rx.

Without mismatch a dark pair's x sits within about 1 mV of rx at every corner, below that target, so a dark restorer
turns its sinks off. ctl then rests on a floor: a follower holds it where a copy of the sinks carries 11 to 20 nA,
and the sinks carry 17 to 66 nA (schematic, 2026-12-21). From there an ambient edge reaches the sinks' working range
after a small swing of ctl. The sinks are near weak inversion for the same reason.

The loop is broken between ctl and the sinks' gate, which are separate ports joined in ``circuits/tica.sp``, and
the stability bench probes it with 50 uA of ambient on every input. It has 52.2 to 61.1 deg of phase margin (release
run of 2026-12-21 started at 14:23), and it crossed over at 0.9 to 2.2 MHz in the release run before the rx side
was widened from 5 to 7 %.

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
  0.1 mV. The integrator stays at 0.65 pF.
- Three versions that trimmed both ways from a standing current of a few microamps in the dark answered the pulses of
  the linearity and func benches (drift of 10 to 91 uV against the 10 uV of their checks) or, slowed down to avoid
  that, missed the ambient step by up to 24 mV.
- With the rx side 5 % wider the ambient step missed by 0.49 mV at ss_hot (5.49 mV on the extracted core). A lit x
  stood 1.7 to 3.4 mV above a dark x, and the low-pass was still taking that step of sum up 10 us after the ramp,
  while the rise of the ramp leaves an error of the other sign. A wider rx side moves the lit x up and shortens the
  error of the rise: at 7 % the worst edge on the schematics fell to 3.5 mV at ss_hot and 3.9 mV at ff_hot, and at
  9 % the fall took over with 5.0 mV at ss_hot (``signoff sim`` of the ambient step at the five corners, schematic,
  2026-12-21). A narrower rx side (3 and 3.5 %) made the rise worse, 5.6 to 5.8 mV at ss_hot, and let the linearity
  bench stop at ff_cold.

Hold
----

The restorer is meant to hold while x stands far from rx, so that an overload or a pulse train does not pump it. That
hold is not built. With 50 uA of ambient light on every input a 2 mA pulse moves the output by 12 to 56 mV 30 ns
after the flat top and by up to 73 mV within the microsecond after it (overload_ambient bench). About 40 % of it
builds up while the pulse lasts: the pair is switched fully to the x side, and ctl rises at the tail current. The
rest comes after the pulse, because the rx side's diode has lost its current and the nfet mirror behind it takes
about 100 ns to deliver its share again. Without mismatch a dark restorer rests on its floor, where neither reaches
the sinks, so the dark rows recovery, recovery_hard and burst are met. Under mismatch a pair whose x stands above
the restorer's target keeps its sinks on in the dark, in their working range. A 2 mA pulse on that pair then drives
x far above rx, the integrator climbs, and the sinks pull x and the output well after the pulse, so the output fails
the recovery row's 5 mV 30 ns after the peak. The recovery, recovery_hard and burst benches run without mismatch,
and the levels bench, which runs mismatch samples, reads x alone, so no bench of the project measures this case.

Three attempts were made. Each is a patch in ``benches/variants/``, and ``make hold-attempts`` runs it against the
design at the five corners on the schematics. The figures below are from that run of 2026-12-21 on the design of
commit 9817771. overload_ambient's err_mv is the output's error 30 ns after the flat top and worst_mv the
largest error from then to 1 us. The run exits with an error, because runs of attempts 1 and 3 stopped, as the
table says.

.. list-table::
   :header-rows: 1

   * - Attempt
     - err_mv
     - worst_mv
     - What else it did
   * - design
     - 11.9 to 55.8
     - 28.6 to 72.7
     -
   * - 1, window pairs
     - 7.6 to 19.8 where it ran
     - 7.6 to 19.8
     - no operating point at tt and ff_cold, a dead output at ff_hot, ambient step 9.4 mV at ss_hot
   * - 2, pfet pair with its tail on x
     - 8.9 to 15.3
     - 9.6 to 15.3
     - ambient step 5.2 to 11.6 mV at tt, ss_hot and ff_hot, linearity bench stops at ff_cold
   * - 3, the same with cascoded drains
     - 10.8 to 13.2
     - 11.6 to 13.2
     - ambient step met (3.6 mV), linearity bench stops at four corners, ambient bandwidth 138.2 MHz at ss_hot

- Window pairs. Two more nfet pairs beside the error pair, each on 0.45 of the tail and built with a 7 to 1 width
  ratio, so that they balance about 65 mV either side of rx. Their outputs are crossed, so far from rx the three
  pairs cancel to a tenth of the tail, and both mirror diodes keep their current through an overload. The transfer
  has a second stable point: at ff_cold and ff_hot the operating point has x 0.8 to 1.0 V below rx, and at tt the
  benches find no settled operating point.
- A pfet pair whose tail is a small pfet on x. The tail dies once x rises some 100 to 300 mV above rx, so an overload
  stops the integrator within a nanosecond. The pair's drain on the integrator side is ctl itself, and its current
  follows ctl's level by about 15 mV of offset over 0.3 V of ctl at tt, so a lit x stands 8 to 15 mV away from a
  dark one and the ambient step misses.
- The same with a pfet cascode under each drain of the pair, a tail of 3/1 and 1.0 pF. A lit x stands 1.0 to 4.9 mV from
  a dark one. The ambient step is met, but the stronger tail answers the linearity
  bench's pulses in the dark (its output still moving by 10.9 to 15.9 uV before a pulse against 10 uV), and the
  tail's gate on x costs 12 MHz of ambient bandwidth at ss_hot.

The pumping that remains in every attempt has the same causes: the nfet mirror that carries the x side's current
to ctl restarts slowly after the tail has died, and the pair integrates while x crosses the window on each edge. A
hold that acts within the nanosecond that x takes to rise would need a detector faster than the restorer's own
currents allow, and a slower one lets the pair integrate at its tail current until it trips.

Open
----

- The hold is not built (section Hold), and the error is clipped at the tail current, which is the pair's full swing
  of about 2nVt (65 to 90 mV), not at 20 mV.
- The restorer only adds sink current, so x_level under mismatch is out of reach (x level under mismatch).

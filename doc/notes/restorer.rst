DC restorer
===========

Ambient light takes its share of each input's fixed sink, so M1 carries less, x rises and M3 loses current. With
50 uA of dc into every input the transimpedance falls to 68.8 dBOhm at ss_hot. A dc restorer for each pair is to
hold x at the replica's rx by adding sink current at the pair's two inputs. It is not yet part of the top: every
version below breaks the settle checks of the locked linearity rows. The block and its placement are kept as a
design experiment in ``benches/variants/restorer_in_top.patch``, which ``make restorer-attempt`` applies to a copy
of the project.

Circuit
-------

The restorer is an integrator around the pair's x. An nfet_01v8 pair compares x with rx. Its tail is a copy of
M3 at a few hundred nanoamperes, a stack of two pfet_01v8_lvt with their gates on rx and on x, so the tail
current falls as x rises above rx and is gone once x is about 0.15 V up. A 2 mA pulse, which lifts x to vdd,
therefore holds the integrator, and a positive error is clipped near 20 mV, where the tail has fallen by half.
The pair drives a symmetrical load (three mirrors) into a Miller integrator, whose input sits at the level of the
load's nfet mirror, so the mirrors see equal drains at any output level. The output drives one nfet sink at each
of the pair's inputs.

The pair's x side is 10 % narrower, so the loop holds x about 3 mV above rx and a dark pair's restorer is off.
In the schematic at tt the restorer holds x within 0.07 mV of rx from 0 to 100 uA of ambient on both inputs of a
pair, at every corner.

Attempts
--------

All figures are on the schematic netlists, from ``signoff sim`` runs of 2026-12-21.

.. list-table::
   :header-rows: 1

   * - Version
     - Result
   * - Symmetrical load into a grounded 2 pF integrator, sinks undegenerated, restorer trimming a dark pair
       from a few microamperes (the replica's r1 units 2.5 % longer)
     - The output mirror's drain sits 0.7 V from its diode's, which offsets the loop by 0.5 mV at tt and 4.7 mV
       at ff_hot. func fails its settle check at tt (91 uV against 10 uV).
   * - Miller integrator with 1 pF from its output to vss
     - Offset under 0.1 mV at every corner. func still fails its settle check at tt (21 uV). The ambient step
       leaves 7.5 and 6.0 mV at 10 us after the rising and falling edges (limit 5 mV), and the restorer loop has
       30 deg of phase margin with 50 uA of ambient on every input.
   * - Gate lines of the mirrors slowed with 0.6, 0.3 and 0.3 pF, to equal the delays of the one-mirror and
       two-mirror paths
     - func passes at tt (7.5 uV). The ambient step leaves 8.4 and 5.6 mV, and the phase margin with ambient
       falls to 14 deg at tt and 3 deg at ff_cold, because the slowed mirrors put a pole near 400 kHz.
   * - Sinks in strong inversion (8/2) and a 3 pF integrator, so the loop runs at most three times faster in
       sunlight than dark
     - Phase margin 52 to 59 deg with ambient at tt, ss_cold and ff_cold. func fails its settle check at
       ff_cold (14.5 uV), and linearity at tt, ss_cold and ff_cold (11.2 to 15.8 uV). The ambient step leaves
       23.9 and 15.1 mV. x_level under mismatch (30 samples at tt) is 1.6 to 1.7 % at 3 sigma against 1 %,
       because the pair and its long mirrors add about 2.6 mV of offset at one sigma.
   * - The same with the trim removed, so that a dark pair's restorer is off
     - func passes at every corner, but linearity still fails its settle check at tt, ss_cold and ff_cold (10.3
       to 12.8 uV). The drift before
       each pulse grows with the pulse before it (1.7 uV after 10 uA, 10.3 uV after 60 uA at tt, against at most
       2.3 uV without the restorers), so the restorer disturbs the output after a pulse even when its sinks
       carry nothing. Filtering rx at the restorer with 100 kohm and 0.5 pF did not change it.

Open
----

The path by which an idle restorer moves the output for tens of nanoseconds after a pulse has not been found.
The two dark-die behaviours that the rows want also pull apart: the ambient step needs a restorer that is fast at
the onset of light, and x_level under mismatch needs one that trims in both directions on a dark die, while the
pulse benches need a dark restorer that does not respond to pulses. The rows ambient_zt, ambient_bw,
ambient_function, ambient_step and x_level under mismatch stay in ``signoff/pending`` until a restorer is in the
top.

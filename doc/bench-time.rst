Bench run time
==============

Every row of ``signoff/tica.toml`` simulates the extracted core, 362 devices with their capacitances, on which a
transient takes about seven times as long as on the schematic. The time of a whole run is therefore set by the
transient benches, and above all by their time step and by how many operating points they solve.

The table gives the CPU time of each bench that ``signoff run`` simulates, at tt on the extracted core. It is the
user and system time of the bench's ngspice processes, summed over its runs and samples, and leaves out
extraction, LVS and the post scripts. The after column comes from

::

   tools/bench_time.sh op levels ac noise offset linearity overload power func stability startup threshold model

run on 2026-12-21 at commit ``bf2eced`` (``CORNER`` defaults to tt). The script puts a wrapper around ngspice
that appends the times of each process to ``build/bench-time/time.log``, runs ``signoff sim`` with ``-j 1`` and
sums the log by bench. The before column was taken the same day at commit ``ae0fce4`` with the same wrapper and
the same ``signoff sim`` command. The machine has 8 cores and was shared with two other jobs, so the unchanged
benches differ by up to 25 % between the two columns.

.. list-table::
   :header-rows: 1

   * - Bench
     - ngspice runs
     - Before (s)
     - After (s)
     - Changed
     - Redrawn core (s)
   * - op
     - 1
     - 2.9
     - 2.4
     - no
     - 3.8
   * - levels
     - 1
     - 3.3
     - 2.9
     - no
     - 4.3
   * - ac, nominal
     - 1
     - 8.1
     - 8.6
     - no
     - 12.0
   * - ac, 30 samples of the spread row
     - 30
     - 268.8 (9.0 a sample)
     - 258.6 (8.6 a sample)
     - no
     - 341.9 (11.4 a sample)
   * - noise
     - 1
     - 13.5
     - 14.1
     - no
     - 28.5
   * - offset, 30 samples
     - 30
     - 155.4 (5.2 a sample)
     - 176.8 (5.9 a sample)
     - no
     - 258.3 (8.6 a sample)
   * - linearity
     - 1
     - 707.1
     - 53.9
     - yes
     - 81.8
   * - overload
     - 1
     - 130.9
     - 26.6
     - yes
     - 40.2
   * - power
     - 1
     - 10.1
     - 8.7
     - no
     - 11.9
   * - func
     - 1
     - 151.2
     - 12.8
     - yes
     - 18.4
   * - stability
     - 1
     - 26.8
     - 20.2
     - no
     - 27.8
   * - startup
     - 1
     - 33.0
     - 28.6
     - no
     - 38.1
   * - threshold
     - 1
     - 107.9
     - 29.3
     - yes
     - 44.4
   * - model (``small.sp``, ``chain.sp``, ``pulse.sp``)
     - 3
     - 401.7 (12.6, 141.5, 247.5)
     - 75.7 (10.8, 17.7, 47.2)
     - yes
     - 113.8 (14.3, 25.2, 74.3)
   * - psrr
     - 1
     -
     -
     - new
     - 7.3
   * - one_cell
     - 1
     -
     -
     - new
     - 17.8
   * - all
     -
     - 2020.7
     - 719.2
     -
     - 1050.3

The last column was taken on 2026-12-21 with the same script on the core drawn with the cascodes (460 devices
against 362), with every bench of ``signoff/tica.toml``, while six crossing runs shared the machine. The
cascodes, the wider M3 and the longer booster source make each run 1.3 to 2 times as dear (noise the most), and
the load of the other runs may account for part of that.

The ac bench runs 30 mismatch samples for the transimpedance spread, a stretch row, besides its nominal run. The
offset bench runs its 30 samples only. Op, levels, ac, noise, offset, power, stability and startup were not
changed. The device benches (``op_devices``, ``ac_devices``, ``noise_devices`` and ``linearity_devices``) feed no
row, ``signoff run`` skips them, and they were neither timed nor changed.

At ss_hot on the extracted core the changed benches took 1472 s before and 231 s after (linearity 753 and 55,
model 330 and 102, func 158 and 12, overload 122 and 30, threshold 109 and 33).

Changes
-------

The pulse benches had run each amplitude as its own transient from a fresh operating point, at the default
maximum step of ngspice, which is the print step of 10 ps. The edges of the bench pulse take 2 ns, so a step of
50 ps holds a pulse peak to about 0.01 %, and the quiet stretches between pulses cost little at that step.

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
   * - linearity
     - One transient to 320 ns with all twelve pulses 25 ns apart, six on input 1 and six shared by all four
       inputs, at a 50 ps step. The waveform files of the single pulses are cut from it and moved to start at
       20 ns, as the datasheet's plot expects.
   * - func
     - The input 1 pulse at 45 ns in place of 120 ns, and the run ends at 70 ns, at a 50 ps step.
   * - overload
     - The same run at a 50 ps step.
   * - threshold
     - Two transients of eight pulses 15 ns apart (20 ns since the clamp for 20 mA) at a 100 ps step in place of ten runs of a bisection. The first
       steps from 100 uA to 3 mA in equal steps on a log scale, the second divides the step that crosses a tenth in
       nine, and the threshold is interpolated on log scales between the two pulses on either side.
   * - model
     - ``pulse.sp`` runs one transient for each input with its five pulses 25 ns apart, largest first, at a 100 ps
       step. ``chain.sp`` starts every operating point from the rest levels that ``small.sp`` prints, which spares
       the gmin stepping that the extracted core needed at each current.

The low-pass that sets ref keeps a little of every pulse for microseconds, so the level before a pulse sinks
below the first baseline by up to 1 mV after several pulses. Every peak is taken from the 2 ns before its own
pulse (0.5 ns in the model fit), as the benches already defined a peak. Each multi-pulse deck fails a run in
which the output still moves before a pulse (by 2 uV over 4 ns in linearity and func, 5 uV in the model fit) or
in which the level before a pulse is more than 2 mV off the first baseline. The threshold bench instead holds
input 1 to within 0.1 mV of its rest level before each pulse.

Agreement with the previous benches
-----------------------------------

The new benches were run against the previous ones at the five corners on the schematic (``--schematic``) and at
tt and ss_hot on the extracted core. The largest differences of their figures are below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest difference
   * - linearity dev_pct
     - 0.013 percentage points (shared inputs at ss_cold on the schematic)
   * - linearity sum_v, tail_margin_v, clamp_peak_ua, clamp_rest_ua, clamp_share_pct
     - 0.05 % of the value
   * - linearity peak_time
     - 20 ps
   * - overload err_mv and the errors at 20, 40 and 60 ns
     - 0.0013 mV
   * - overload peak_mv, sum_excursion_mv
     - 0.05 % of the value
   * - func combine_pct
     - 0.003 %
   * - threshold clamp_ua
     - 0.6 %, within the 1.3 % of the old bisection
   * - model err_db
     - 0.0023 dB

Benches for ambient light and hard overloads
--------------------------------------------

The benches added with the ambient light rows were not timed with ``tools/bench_time.sh``. ``signoff sim`` on
2026-12-21 reported the following CPU times at tt on the extracted core, with three runs sharing the machine and
before the restorers were placed: ac_ambient 35.0 s, func_ambient 51.0 s, ambient_step 43.7 s and burst 49.6 s.
At ss_hot they took 40.9, 53.0, 44.4 and 51.0 s. The levels bench now also runs 30 mismatch samples at tt and at
ss_cold for the x level rows under mismatch.

With every leaf drawn
---------------------

Once the clamps, the restorers, the second combiner, the low-pass, the balun and the bias block were drawn and
listed in ``signoff/tica.toml``, every bench simulates all of them extracted. Each finger is a device of its own
in an extracted netlist, so the whole circuit grew from about 620 transistors to about 810, and the spec check of
``signoff run signoff/tica.toml`` (2026-12-21, started 18:44, 8 cores) took 1590 s. The largest shares, summed over
the runs of each bench as wall time from the start of a run's folder to its last log, on a machine running eight
simulations at once, were the model 2368 s, ac with its 30 samples 1470 s, levels with its 60 samples 1139 s,
linearity 1114 s and offset 840 s.

The following changes were made for it. Each keeps the bench's checks and limits.

- The clamp is drawn in 20 fingers of 50 um (40 devices for the four clamps, against 400 in the first layout of
  100 fingers), and the bias block's mos capacitors in fingers of 16.36 um (36 devices fewer).
- The linearity bench runs at a 100 ps step. At ss_hot, on the netlists of that run, no peak moved by more than
  0.04 % from the 50 ps step, and the run took 89 s in place of 142 s.
- The model's pulse deck runs at a 250 ps step. At ss_hot no peak moved by more than 0.12 % from the 100 ps step,
  and the deck took 103 s in place of 162 s.

The low-pass resistor's own capacitance hands part of each pulse to ref over some tens of nanoseconds, so the
func, linearity and model pulse benches space their pulses 45, 40 and 45 ns apart (25 ns before), which makes
those three dearer.

With the restorer and the bias block simulated from their schematics and the changes above, the spec check of
``signoff run signoff/tica.toml`` (2026-12-21, started at 19:52) took 820 s and its three faults 526 s, and the
whole run 22 min 47 s on 8 cores.
A clean clone of commit be3be3a, with an empty HOME, ran ``bash .ci/run`` in 24 min 47 s on 8 cores on the same
day (132 min of user time), the spec check of tica taking 826 s and its faults 459 s.

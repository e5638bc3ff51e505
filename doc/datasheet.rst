Four-input transimpedance combining amplifier
=============================================

The combiner is the analog front end of a lidar receiver in SKY130 on the 1.8 V devices. It sums the
photocurrents of four 2 pF avalanche-photodiode cells into one differential voltage at more than 70 dBOhm,
without the bandwidth loss of one large cell, and drives the on-chip timing comparator. Each input has a
regulated-cascode (RGC) current buffer with its own clamp. Pairs of buffers meet on the load resistor of a first
combiner, whose cascoded transconductor feeds a second combiner that joins the pairs, and a resistively loaded
balun turns the sum into the differential output. The balun's other input is the sum's own DC level through an
RC low-pass of 20 kHz, so no reference voltage is needed and every offset ahead of the balun is removed. The
low-pass capacitor sits on a copy of the supply ripple that the bias loop puts on the sum, so the balun rejects it.
A dc restorer for each pair of inputs takes ambient light off the first combiner's summing node, and each clamp
holds a 20 mA pulse within the ratings of the 1.8 V devices.

.. code-block:: text

    in1 --+-- clamp, restorer a sink
          +-- rgc1 --+
    in2 --+-- clamp, restorer a sink
          +-- rgc2 --+-- comb1a (R1, M3) --+                        +--[ lpf ]--+
                     x <-> restorer a      |                        |           |
    in3 --+-- clamp, restorer b sink       +-- comb2 (R4) -- sum ---+-- balun --+
          +-- rgc3 --+                     |                           |    |
    in4 --+-- clamp, restorer b sink       |                         outp  outn --> comparator
          +-- rgc4 --+-- comb1b (R1, M3) --+
                     x <-> restorer b
    bias: constant-gm reference with start-up, replica loop for the sinks and its rx for the restorers, filtered bias lines

The four RGC buffers and the two first combiners form the drawn core. The clamps, the second combiner, the low-pass,
the balun, the restorers and the bias block are drawn as leaves of their own, each passing DRC and LVS alone, and
the rows below simulate the extracted core, clamps, second combiner, low-pass and balun, with the restorers and the
bias block from their schematics. The leaves are not yet assembled into one drawn top. Every block is a SPICE
subcircuit in ``circuits/``.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - in1 to in4
     - input
     - Photodiode anodes. Photocurrent flows into the pin.
   * - outp, outn
     - output
     - Differential output to the comparator. Light makes outp rise above outn.
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - Ground and substrate
   * - clampret
     - ground
     - Return of the four input clamps. It is taken to a pad of its own, so that an overload's current (up to
       20 mA) stays off vss.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 C
   * - Source
     - a photodiode cell of 2 pF behind 50 Ohm on each input
   * - Load
     - the comparator's input pair with its route (``benches/comparator_load.sp``)
   * - Linear range
     - 10 to 60 uA of total photocurrent, on one input or shared by several
   * - Test pulse
     - 3.8 ns at half height with 2 ns edges

Every figure below holds at the five corners of the sign-off, which reach both ends of the supply and
temperature ranges.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss_hot
     - ss
     - 1.62
     - 105
     - high
   * - ss_cold
     - ss
     - 1.62
     - -40
     - low
   * - ff_cold
     - ff
     - 1.98
     - -40
     - low
   * - ff_hot
     - ff
     - 1.62
     - 105
     - low

The crossings of the ranges outside these corners (ss, ff, sf and fs at both ends of temperature and supply, with
both resistor corners) are recorded in ``doc/crossings.rst``.

Characteristics
---------------

Every transistor figure below comes from ``signoff run signoff/tica.toml`` of 2026-12-21 started at 19:52, which
simulated the extracted core, clamps, second combiner, low-pass and balun (capacitance only) with the restorers and
the bias block from their schematics and the route estimates of ``tica.sp``. Model figures come from the model
fitted in the same run, and layout figures from ``signoff run signoff/core.toml`` of 2026-12-21. The rows down to
the transimpedance spread are those of the specification. Below them come the core's area and bandwidth from its
own configuration, and the project's rows, each added for a finding of the design review, of the crossings or of
the work past the specification. The supply rejection row is missed above 30 MHz and is recorded as out of reach
after four attempts (see Supply rejection), and x under mismatch is recorded as out of reach after three (see
Ambient light and overloads).

.. list-table::
   :header-rows: 1
   :widths: 36 14 12 14 24

   * - Characteristic
     - Limit
     - Worst
     - Corner
     - Source
   * - Transimpedance of each input at 10 MHz (dBOhm)
     - at least 70
     - 72.53
     - ff_hot
     - extracted leaves
   * - Bandwidth of each input at -3 dB (MHz)
     - at least 140
     - 145.5
     - ss_hot
     - extracted leaves
   * - Differential output offset, 3 sigma of 30 mismatch samples (mV)
     - within 15
     - -8.84
     - tt
     - extracted leaves
   * - Input-referred noise, output noise from 1 MHz to 1 GHz over the 10 MHz transimpedance (uA rms)
     - at most 0.4
     - 0.346
     - ff_hot
     - extracted leaves, from .noise
   * - Pulse peak from its best-fit line, 10 to 60 uA (%)
     - at most 5
     - 3.50
     - ss_hot
     - extracted leaves
   * - Output from its baseline 30 ns after the peak of a 2 mA pulse on one input (mV)
     - at most 5
     - 3.77
     - ff_cold
     - extracted leaves
   * - Power from the supply (mW)
     - at most 15
     - 8.51
     - tt
     - extracted leaves
   * - Model pulse peak against the transistors, worst input and amplitude (dB)
     - at most 1
     - 0.364
     - ff_hot
     - model against the extracted leaves
   * - Combining, peak of 4 x 5 uA over that of 1 x 20 uA (%)
     - 95 to 105
     - 100.5
     - ss_hot
     - extracted leaves
   * - Phase margin of every loop (deg)
     - at least 45
     - 52.1
     - ff_cold
     - extracted leaves
   * - Reference current after a supply ramp over its operating point
     - 0.95 to 1.05
     - 1.000
     - every corner
     - extracted leaves
   * - Input-referred noise, stretch (uA rms)
     - at most 0.25
     - 0.346, missed
     - ff_hot
     - extracted leaves, from .noise
   * - Transimpedance spread across the inputs, 3 sigma of 30 samples, stretch (dB)
     - at most 0.6
     - 0.162
     - tt
     - extracted leaves
   * - Core area (um2)
     - none
     - 8484 (105.0 by 80.8 um)
     - none
     - core layout
   * - Core bandwidth, each input to its pair's output current (MHz)
     - at least 220
     - 222.3
     - ss_hot
     - extracted core alone
   * - Peak return ratio of the reference loop (dB)
     - at most -3
     - -4.01
     - ff_hot
     - extracted leaves
   * - Rest current of the four clamps together (uA)
     - at most 5
     - 0.4447
     - ff_hot
     - extracted leaves
   * - Clamp current added by a 60 uA pulse, over 60 uA (%)
     - at most 1
     - 0.1197
     - ss_hot
     - extracted leaves
   * - Rest level of sum against 32/49 of vdd (%)
     - within 2
     - +1.50
     - ff_cold
     - extracted leaves
   * - Replica sink and cascode over their saturation voltage (mV)
     - at least 25
     - 47.5
     - ff_hot
     - extracted leaves
   * - Drop of x below vdd against the replica's (%)
     - within 1
     - +0.100
     - ff_cold
     - extracted leaves
   * - The same under mismatch, each pair, 3 sigma of 30 samples (%)
     - within 1
     - 1.70, missed, out of reach
     - tt
     - extracted leaves
   * - Clamp threshold (uA)
     - at least 250
     - 611
     - ff_hot
     - extracted leaves
   * - Differential output over a ripple on vdd, inputs dark, worst from 10 kHz to 1 GHz (dB)
     - at most -20
     - +11.53, missed, out of reach
     - ss_cold
     - extracted leaves
   * - Bandwidth with one cell on each input over that with the four cells on input 1
     - at least 1.1
     - 1.145
     - ff_cold
     - extracted leaves
   * - Peak of input 1 during a 20 mA pulse on it (V)
     - at most 1.98
     - 1.820
     - ss_cold
     - extracted leaves
   * - That peak over vdd (V)
     - at most 0.3
     - +0.200
     - ss_cold
     - extracted leaves
   * - Output from its baseline 30 ns after a 20 mA pulse (mV)
     - at most 5
     - 3.94
     - ff_cold
     - extracted leaves
   * - Transimpedance with 50 uA of ambient light on every input (dBOhm)
     - at least 70
     - 72.85
     - ff_hot
     - extracted leaves
   * - Bandwidth with 50 uA of ambient light on every input (MHz)
     - at least 140
     - 141.9
     - ss_hot
     - extracted leaves
   * - Combining with 50 uA of ambient light on every input (%)
     - 95 to 105
     - 100.5
     - ss_hot
     - extracted leaves
   * - Output 10 us after each ramp of a 50 uA ambient step on input 1 (mV)
     - at most 5
     - 4.34
     - ss_hot
     - extracted leaves
   * - Output 1 us after 20 pulses of 2 mA at 1 MHz on input 1 (mV)
     - at most 15
     - 13.32
     - ff_cold
     - extracted leaves

The combining row at tt alone gives 100.3 %. The worst value at each corner is in the README.

The sections below, from the clamp threshold to the channel model, keep the figures of the release run of
2026-12-21 started at 14:23, on the design before the leaves were drawn, each naming that run. The table above
and the plots give the present figures.

Clamp threshold
---------------

The clamp threshold is the peak of a bench pulse on one input at which the clamp's peak current reaches a tenth
of that peak. ``benches/threshold.sp`` finds it on input 1 with two transients of eight pulses each, the first
from 100 uA to 3 mA in equal steps on a log scale and the second inside the step that crosses a tenth, and
interpolates between the two pulses on either side on log scales. Against the bisection that it replaced, it
agreed to within 0.6 % at the five corners on the schematic and at tt and ss_hot on the extracted core, in runs of
2026-12-21 on the design before the cascodes. Its row
holds it above 250 uA, the largest amplitude at which the model is held to the transistors. The values below are
those of the release run of 2026-12-21 started at 14:23, with the clamp of 1000/0.18.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Clamp threshold (uA)
     - 929
     - 684
     - 1244
     - 1126
     - 567

The output is already at its limit well below the threshold, so the clamp shapes the recovery from an overload
and not the pulse peak. During a 2 mA pulse the clamp takes 1.52 to 1.81 mA and the input rises 0.64 to 0.90 V.
A 20 mA pulse takes the input to 1.49 V (ff_hot) to 1.82 V (ss_cold), which is at most 0.20 V over vdd, and the
output is back within 4.2 mV of its baseline 30 ns later (release run of 2026-12-21, 14:23). The clamp's peak currents and the
input's rise during a 2 mA pulse come from ``signoff sim`` of the overload bench at the five corners on
2026-12-21, with the clamp of 1000/0.18 (``doc/notes/clamp-hard-overload.rst``).

Combining against one large cell
--------------------------------

The four inputs are combined because a cell of four times the area, with four times the capacitance, narrows the
bandwidth of one input. ``benches/one_cell.sp`` compares the combiner with a 2 pF cell behind 50 Ohm on each input
against the same combiner with the four cells in parallel on input 1 (8 pF behind 12.5 Ohm) and inputs 2 to 4
left open. Both see the same total capacitance and photocurrent, so their transimpedance at 10 MHz agrees to
within 0.01 dB. The bandwidth is taken from each case's own 10 MHz transimpedance, as in the ac bench. The
figures below come from the release run of 2026-12-21 (14:23) on the extracted core. The project row combining_bw holds
the ratio at 1.1 or more at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Four inputs (MHz)
     - One input (MHz)
     - Ratio
   * - tt
     - 178.7
     - 153.1
     - 1.167
   * - ss_hot
     - 146.6
     - 121.8
     - 1.203
   * - ss_cold
     - 185.6
     - 146.0
     - 1.271
   * - ff_cold
     - 213.3
     - 186.3
     - 1.145
   * - ff_hot
     - 167.2
     - 134.8
     - 1.240

With one large cell the bandwidth at ss_hot falls to 121.8 MHz, below the 140 MHz of the bandwidth row.

Supply rejection
----------------

The psrr bench puts 1 V of ac on vdd with the inputs dark and reads the differential output from 10 kHz to 1 GHz.
On the extracted core the output stays at -17.3 to -23.6 dB at 100 kHz and -11.8 to -21.1 dB at 10 MHz, and rises
to -3.4, -1.2, +10.6, -5.7 and -1.9 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot between 270 and 480 MHz
(release run of 2026-12-21, 14:23). Above about 30 MHz the ripple on the four inputs, through their 2 pF cells,
sets the figure. The booster source of 120/0.35 took the worst figure from +12.5 to +10.6 dB. The limit of -20 dB
is missed there and recorded as out of reach after four attempts (``doc/notes/supply-rejection.rst``). At tt a
ripple of 1 mV at 10 MHz is worth about 15 nA at the input (-21.1 dB over 5.9 kOhm), against 0.32 uA of noise.

Ambient light and overloads
---------------------------

Ambient light puts a dc current on every input, which the sinks would otherwise have to take from M1, so x would
rise and M3 lose current. A restorer for each pair (``circuits/restore.sp``, ``doc/notes/restorer.rst``) holds the
pair's x at the replica's rx by adding sink current at the pair's two inputs. It holds x 3 to 4 mV above rx, so
without mismatch a dark pair's restorer turns its sinks off and rests on a floor where they carry tens of nA. Under
mismatch a pair whose x stands above that target keeps its restorer's sinks on in the dark. With 50 uA on every
input the transimpedance is 72.83 to 76.39 dBOhm, against 63.9 dBOhm at ss_hot without the restorers, and the
bandwidth is at least 143.0 MHz (ss_hot). From 0 to 100 uA of ambient light on every input the transimpedance of
input 1 rises by 0.3 to 1.2 dB (1.2 dB at ff_cold).

.. image:: ambient_zt.png

A 50 uA step on input 1 with 2 us ramps, held for 20 us, leaves the output within 2.8 mV of its level before the
step 10 us after each ramp at tt, ss_cold and ff_cold, within 3.3 mV at ff_hot and within 4.53 mV at ss_hot,
where the rising edge leaves the most. The restorer's loop has 52.2 to 61.1 deg of margin with 50 uA on every
input.

.. image:: ambient_step.png

Each clamp holds a 20 mA pulse on its input to at most 1.818 V and 0.198 V above vdd (ss_cold), within the
ratings of the booster's gate and of M1's p-well, and the output is back within 4.14 mV of its baseline 30 ns
later. A burst of 20 pulses of 2 mA at 1 MHz on input 1 leaves the output 7.8 to 12.5 mV off its baseline 1 us
after the last pulse. The low-pass accounts for 97 to 101 % of that, since ref follows the average of sum's
excursions: ref is 3.4 to 5.5 mV low at that time, and sum within 0.12 mV of its level.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Ambient step, rising and falling edge (mV)
     - 0.48, 2.21
     - 4.53, 1.58
     - 0.02, 1.32
     - 1.13, 2.77
     - 3.28, 0.37
   * - Burst, output shift (mV)
     - 11.93
     - 10.18
     - 8.96
     - 12.48
     - 7.83
   * - Burst, shift that ref alone gives (mV)
     - 11.95
     - 9.92
     - 8.90
     - 12.63
     - 7.69

All figures of this section so far come from the release run of 2026-12-21 started at 14:23. Two parts are
still open. The restorer only adds sink current, so a pair whose x sits below the replica's keeps its mismatch: x
under mismatch is 1.75 % at 3 sigma of 30 samples at tt (1.61 % at ss_cold) against 1 %, and the row is recorded as
out of reach after three attempts (``doc/notes/x-level-mismatch.rst``). And the restorer has no hold: with 50 uA
of ambient light on every input, a 2 mA pulse leaves the output 12 to 56 mV off its baseline 30 ns after its flat
top (schematic netlists, ``make hold-attempts`` of 2026-12-21, whose three attempts at a hold are recorded in
``doc/notes/restorer.rst``). Without mismatch the restorer rests on its floor in the dark, where a pulse's push
does not reach the sinks, so the recovery, recovery_hard and burst rows are met. Under mismatch a restorer that is
on in the dark is pushed by a 2 mA pulse, and the output then fails the recovery row's 5 mV 30 ns after the peak.

Channel model
-------------

``model/tica.py`` gives each input a gain, a dominant pole, an offset, an input noise density and a soft output
limit. ``doc/model.rst`` gives its equations and the fit. The parameters below were fitted in the release run of 2026-12-21 (14:23).
The four inputs agree to within 0.1 % in every parameter at each corner, because the fit runs without mismatch.
The offset is the systematic one and is below 1 uV at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (Ohm)
     - Pole (MHz)
     - Noise density (pA/rtHz)
     - Output limit (mV)
     - Knee
     - Model error (dB)
   * - tt
     - 5938
     - 178.6
     - 19.3
     - 825
     - 3.55
     - 0.126
   * - ss_hot
     - 6435
     - 146.5
     - 20.5
     - 861
     - 3.30
     - 0.299
   * - ss_cold
     - 4588
     - 185.6
     - 18.0
     - 656
     - 4.10
     - 0.135
   * - ff_cold
     - 5357
     - 213.2
     - 17.6
     - 721
     - 4.35
     - 0.135
   * - ff_hot
     - 4222
     - 167.2
     - 21.1
     - 708
     - 7.40
     - 0.373

The worst gap is at most 0.37 dB (ff_hot). An integrator can use the model alone for the pulse peak:

.. code-block:: text

    make model CORNER=tt
    python3 model/tica.py build/model/tt.json --input 1 --peak-ua 30

prints the pulse peak in mV and the time in ps from the pulse start at which the model's output crosses the
comparator threshold.

Walk error
----------

The walk error is the crossing time of a pulse less that of a pulse at the clamp level, at a comparator threshold
of 15 mV on the differential output. The threshold sits above the 3 sigma offset (11.4 mV) with room for the output
noise. ``make walk`` computes it from the model at every corner, for each input, and reports
the worst input. Only the model's pulse peak is held to the transistors. Its single pole leaves out the circuit's
delay, so on the transistors the crossings come later and the walk is larger than in this table.

.. image:: walk_error.png

.. include:: walk_error.rst

The jitter is the model's output noise over the slope of the output at the crossing.

Plots
-----

``make datasheet`` draws the plots below from the waveforms that the benches write in the release run, and
names that run under each. It also draws the walk error above and the layout below.

.. image:: zt.png

.. image:: noise_density.png

.. image:: pulse.png

.. image:: overload.png

.. image:: psrr.png

The ambient plots are in Ambient light and overloads above.

The drawn core is shown below, as ``layout/core.py`` draws it (``make gds``), and ``doc/layout.rst`` describes its
floorplan.

.. image:: core.png

Sign-off
--------

``signoff run signoff/tica.toml`` of 2026-12-21, started at 19:52, ended SIGNOFF OPEN. The three rows that failed
are recorded as out of reach and listed in ``signoff/pending``: the supply rejection row, after four attempts, and
x of each pair under mismatch, after three. Every other row that gates was met at every corner, and of the two
stretch rows the noise row was missed. The three planted circuit faults were caught in copies of the project, as
listed below. The release run of 14:23, on the design before the leaves were drawn, ended the same way.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
   * - Start-up devices left out of the reference
     - spec:startup
     - reference current ratio 2.5e-8 at ss_cold, and outside its limits at 3 of 5 corners
   * - Keeper copy hung from divider tap d8 in place of d6
     - spec:model
     - model error 0.68 to 1.92 dB (1.92 at ss_hot), outside its limit at 4 of 5 corners, against 0.12 to 0.36 dB in
       the clean run
   * - Restorer integrator drawn at a tenth of its side, 6.5 fF in place of 0.65 pF
     - spec:stability
     - phase margin 24.3 deg at ff_cold, and 5 loops outside the limit, against at least 52.1 deg in the clean run

``signoff run signoff/core.toml`` of 2026-12-21, run after the booster source was redrawn, ended SIGNOFF PASS, and
its layout fault (a gate finger of M3a on the other pair's x) was caught by LVS. Each of the other drawn leaves has
its own configuration with a layout fault that LVS catches (``doc/layout.rst``).

Known limits
------------

- The noise stretch goal of 0.25 uA is missed, with 0.346 uA at ff_hot. It stands in ``signoff/pending``, with
  three attempts in ``doc/notes/noise-stretch.rst``.
- The supply rejection is missed above 30 MHz (+11.5 dB at ss_cold), out of reach without a quiet supply for the
  input stages (``doc/notes/supply-rejection.rst``).
- x of each pair under mismatch is 1.70 % at 3 sigma against 1 %, because the restorer only adds sink current and
  the core's own R1 and sink degeneration give 0.52 % at one sigma (``doc/notes/x-level-mismatch.rst``).
- The restorer has no hold. With ambient light a 2 mA pulse leaves the output 12 to 56 mV off 30 ns after its flat
  top (``make hold-attempts`` of 2026-12-21 on the schematics, ``doc/notes/restorer.rst``, section Hold).
- At ff, 1.62 V, 105 C with high resistors, a crossing outside the locked corners, the bandwidth is 138.9 MHz
  against 140 MHz, and the crossings with high resistors at -40 C miss the linearity row (``doc/crossings.rst``).
- A 20 mA pulse takes the input to 1.961 V at ss, 1.98 V, -40 C with low resistors, outside the locked corners,
  against the 1.98 V that the gate of M2 takes (``doc/notes/clamp-hard-overload.rst``).
- The model is fitted without mismatch, so its offset is the systematic one. The mismatch offset is given by the
  offset row.
- The leaves are drawn one by one and not yet assembled, so the routes between them are estimates. Together they
  take 50,700 um2 before any route, against the 43,000 um2 planned for the analog IP, the bias block alone 30,633
  um2. The crossings were last run before the leaves were drawn.

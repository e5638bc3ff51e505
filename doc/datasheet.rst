Four-input transimpedance combining amplifier
=============================================

The combiner is the analog front end of a lidar receiver in SKY130 on the 1.8 V devices. It sums the
photocurrents of four 2 pF avalanche-photodiode cells into one differential voltage at more than 70 dBOhm,
without the bandwidth loss of one large cell, and drives the on-chip timing comparator. Each input has a
regulated-cascode (RGC) current buffer with its own clamp. Pairs of buffers meet on the load resistor of a first
combiner, a second combiner of the same kind joins the pairs, and a resistively loaded balun turns the sum into
the differential output. The balun's other input is the sum's own DC level through an RC low-pass of 20 kHz, so
no reference voltage is needed and every offset ahead of the balun is removed.

.. code-block:: text

    in1 --+-- clamp
          +-- rgc1 --+
    in2 --+-- clamp  +-- comb1a (R1, M3) --+                        +--[ lpf ]--+
          +-- rgc2 --+                     |                        |           |
    in3 --+-- clamp                        +-- comb2 (R4) -- sum ---+-- balun --+
          +-- rgc3 --+                     |                           |    |
    in4 --+-- clamp  +-- comb1b (R1, M3) --+                         outp  outn --> comparator
          +-- rgc4 --+
    bias: constant-gm reference with start-up, replica loop for the sinks, filtered bias lines

The four RGC buffers and the two first combiners form the drawn core. The clamps, the second combiner, the
low-pass, the balun and the bias block are schematics. Every block is a SPICE subcircuit in ``circuits/``.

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

Every transistor figure below comes from the release run of ``signoff/tica.toml`` of 2026-12-20, which simulated
the extracted core (capacitance only, 362 devices) with the other blocks as schematics with their junction areas
and estimated wire loads. signoff labels such rows "met on the schematic" because those blocks have no layout.
Model figures come from the model fitted in the same run, and layout figures from ``signoff run
signoff/core.toml`` of 2026-12-20. The rows down to the transimpedance spread are those of the specification.
Below them come the core's area and bandwidth from its own configuration, and the project's rows, each added for
a finding of the design review or of the crossings.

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
     - 71.36
     - ff_hot
     - extracted core
   * - Bandwidth of each input at -3 dB (MHz)
     - at least 140
     - 151.4
     - ss_hot
     - extracted core
   * - Differential output offset, 3 sigma of 30 mismatch samples (mV)
     - within 15
     - 9.02
     - tt
     - extracted core
   * - Input-referred noise, output noise from 1 MHz to 1 GHz over the 10 MHz transimpedance (uA rms)
     - at most 0.4
     - 0.342
     - ff_hot
     - extracted core, from .noise
   * - Pulse peak from its best-fit line, 10 to 60 uA (%)
     - at most 5
     - 3.12
     - ss_hot
     - extracted core
   * - Output from its baseline 30 ns after the peak of a 2 mA pulse on one input (mV)
     - at most 5
     - 1.87
     - ff_cold
     - extracted core
   * - Power from the supply (mW)
     - at most 15
     - 8.13
     - tt
     - extracted core
   * - Model pulse peak against the transistors, worst input and amplitude (dB)
     - at most 1
     - 0.468
     - ss_hot
     - model against the extracted core
   * - Combining, peak of 4 x 5 uA over that of 1 x 20 uA (%)
     - 95 to 105
     - 101.3
     - ss_hot
     - extracted core
   * - Phase margin of every loop (deg)
     - at least 45
     - 85.3
     - ff_cold
     - extracted core
   * - Reference current after a supply ramp over its operating point
     - 0.95 to 1.05
     - 1.000
     - every corner
     - extracted core
   * - Input-referred noise, stretch (uA rms)
     - at most 0.25
     - 0.342, missed
     - ff_hot
     - extracted core, from .noise
   * - Transimpedance spread across the inputs, 3 sigma of 30 samples, stretch (dB)
     - at most 0.6
     - 0.371
     - tt
     - extracted core
   * - Core area (um2)
     - none
     - 6412 (85.9 by 74.7 um)
     - none
     - core layout
   * - Core bandwidth, each input to its pair's output current (MHz)
     - at least 220
     - 269
     - ss_hot
     - extracted core alone
   * - Peak return ratio of the reference loop (dB)
     - at most -3
     - -4.01
     - ff_hot
     - extracted core
   * - Rest current of each clamp (uA)
     - at most 5
     - 0.638
     - ff_hot
     - extracted core
   * - Clamp current added by a 60 uA pulse, over 60 uA (%)
     - at most 1
     - 0.090
     - ff_hot
     - extracted core
   * - Rest level of sum against 5/7 of vdd (%)
     - within 2
     - -1.30
     - ss_cold
     - extracted core
   * - Replica sink and cascode over their saturation voltage (mV)
     - at least 25
     - 39.9
     - ff_hot
     - extracted core
   * - Drop of x below vdd against the replica's (%)
     - within 1
     - -0.28
     - ff_hot
     - extracted core
   * - Clamp threshold (uA)
     - at least 250
     - 423
     - ff_hot
     - extracted core

The combining row at tt alone gives 101.0 %. The worst value at each corner is in the README.

Clamp threshold
---------------

The clamp threshold is the peak of a bench pulse on one input at which the clamp's peak current reaches a tenth
of that peak. ``benches/threshold.sp`` finds it on input 1 with two transients of eight pulses each, the first
from 100 uA to 3 mA in equal steps on a log scale and the second inside the step that crosses a tenth, and
interpolates between the two pulses on either side on log scales. The release run used a bisection over the
same range, to within 1.3 %, which the present bench meets to within 0.6 % at the five corners on the
schematic and at tt and ss_hot on the extracted core. Its row holds it above 250 uA, the largest amplitude at
which the model is held to the transistors. The values below are those of the release run.

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - Clamp threshold (uA)
     - 739
     - 581
     - 1030
     - 866
     - 423

The output is already at its limit well below the threshold, so the clamp shapes the recovery from an overload
and not the pulse peak. During a 2 mA pulse the clamp takes 1.56 to 1.83 mA and the input rises 0.69 to 0.94 V
(overload bench, release run).

Combining against one large cell
--------------------------------

The four inputs are combined because a cell of four times the area, with four times the capacitance, narrows the
bandwidth of one input. ``benches/one_cell.sp`` compares the combiner with a 2 pF cell behind 50 Ohm on each input
against the same combiner with the four cells in parallel on input 1 (8 pF behind 12.5 Ohm) and inputs 2 to 4
left open. Both see the same total capacitance and photocurrent, so their transimpedance at 10 MHz agrees to
within 0.01 dB. The bandwidth is taken from each case's own 10 MHz transimpedance, as in the ac bench. The
figures below come from ``signoff sim signoff/tica.toml one_cell`` of 2026-12-21 on the extracted core, and those
in parentheses from the same command with ``--schematic`` on the same day. The project row combining_bw holds the
ratio at 1.15 or more at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Four inputs (MHz)
     - One input (MHz)
     - Ratio
   * - tt
     - 183.4 (203.5)
     - 153.6 (165.2)
     - 1.195 (1.232)
   * - ss_hot
     - 151.5 (168.1)
     - 119.3 (127.7)
     - 1.270 (1.316)
   * - ss_cold
     - 207.5 (229.7)
     - 160.6 (172.6)
     - 1.292 (1.331)
   * - ff_cold
     - 220.1 (243.8)
     - 189.1 (203.9)
     - 1.164 (1.195)
   * - ff_hot
     - 192.7 (210.1)
     - 141.3 (148.2)
     - 1.364 (1.418)

With one large cell the bandwidth at ss_hot falls to 119.3 MHz, below the 140 MHz of the bandwidth row.

Channel model
-------------

``model/tica.py`` gives each input a gain, a dominant pole, an offset, an input noise density and a soft output
limit. ``doc/model.rst`` gives its equations and the fit. The parameters below were fitted in the release run.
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
     - 4951
     - 183.4
     - 17.3
     - 847
     - 3.30
     - 0.255
   * - ss_hot
     - 5476
     - 151.4
     - 18.5
     - 794
     - 3.80
     - 0.468
   * - ss_cold
     - 4177
     - 207.4
     - 17.2
     - 701
     - 3.25
     - 0.188
   * - ff_cold
     - 4446
     - 220.0
     - 15.7
     - 747
     - 4.05
     - 0.212
   * - ff_hot
     - 3696
     - 192.6
     - 19.7
     - 566
     - 9.20
     - 0.356

At every corner the worst gap lies at 120 uA, where the model's peak is 2 to 6 % above the transistors'. An
integrator can use the model alone:

.. code-block:: text

    make model CORNER=tt
    python3 model/tica.py build/model/tt.json --input 1 --peak-ua 30

prints the pulse peak in mV and the time in ps from the pulse start at which the output crosses the comparator
threshold.

Walk error
----------

The walk error is the crossing time of a pulse less that of a pulse at the clamp level, at a comparator threshold
of 15 mV on the differential output. The threshold sits above the 3 sigma offset (9 mV) with room for the output
noise (1.3 to 1.6 mV rms). ``make walk`` computes it from the model at every corner, for each input, and reports
the worst input.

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

The drawn core is shown below, as ``layout/core.py`` draws it (``make gds``), and ``doc/layout.rst`` describes its
floorplan.

.. image:: core.png

Sign-off
--------

``signoff run signoff/tica.toml --release`` of 2026-12-20 ended SIGNOFF PASS. Every row that gates was met at every
corner, and of the two stretch rows the noise row was missed. Both planted circuit faults were caught in copies
of the project, as listed below.

.. list-table::
   :header-rows: 1

   * - Fault
     - Caught by
     - Figure under the fault
   * - Start-up devices left out of the reference
     - spec:startup
     - reference current ratio 2.5e-8 at ss_cold, and outside its limits at 3 of 5 corners
   * - Keeper copy hung from divider tap d9 in place of d7
     - spec:model
     - model error 1.29 dB at ff_cold and 1.14 dB at tt, against 0.21 and 0.26 dB in the clean run

Under the keeper fault the worst gap moved from 120 uA to 250 uA, where the transistors' peak fell from about
707 to 612 mV at ff_cold while the model still gave 710 mV. ``signoff run signoff/core.toml`` of 2026-12-20
ended SIGNOFF PASS, and its layout fault (a gate finger of M3a on the other pair's x) was caught by LVS.

Known limits
------------

- The noise stretch goal of 0.25 uA is missed, with 0.342 uA at ff_hot. It stands in ``signoff/pending``.
- During a 2 mA overload the input comes to within 30 mV of a 1.62 V supply at ss_cold (``doc/notes/clamp-rest.rst``).
- The model is fitted without mismatch, so its offset is the systematic one. The mismatch offset is given by the
  offset row.

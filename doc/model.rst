Channel model
=============

``model/tica.py`` describes each input of the combiner as a linear channel followed by a soft output limit. Its
parameters are fitted at one corner by ``model/fit.py`` from runs of the blocks at that corner, and the command
bench ``model`` of ``signoff/tica.toml`` holds the model's pulse peaks to those of the transistors.

Equations
---------

A bench pulse of peak :math:`A` has 2 ns edges and a 1.8 ns flat top (3.8 ns at half height). Through a gain
:math:`G` and one pole :math:`\tau = 1/(2\pi f_p)`, the response to a ramp that starts at :math:`t = 0` is

.. math:: s(t) = t - \tau\,(1 - e^{-t/\tau}),

so that the linear output is

.. math:: y(t) = \frac{G A}{t_r}\,\bigl[s(t) - s(t - t_r) - s(t - t_2) + s(t - t_2 - t_r)\bigr],

with :math:`t_r` = 2 ns, :math:`t_2` = 3.8 ns and :math:`s` zero before its start. The output stops rising on
the falling edge, where input and output meet:

.. math:: t_{pk} = \tau \ln\bigl(e^{t_r/\tau} + e^{t_2/\tau} - 1\bigr).

The differential output adds the offset :math:`V_{os}` ahead of the limit

.. math:: f(x) = \frac{x}{\bigl(1 + |x/L|^k\bigr)^{1/k}},

so the output is :math:`f(V_{os} + y(t))`, the pulse peak is :math:`f(V_{os} + y(t_{pk})) - f(V_{os})` and the
threshold crossing is the first time at which :math:`f(V_{os} + y(t))` reaches the comparator threshold (15 mV
unless given). The input noise density :math:`i_n` is white through the same pole, so the output noise is
:math:`G\,i_n\sqrt{\pi f_p/2}` and the crossing jitter is that noise over the slope at the crossing.

Fit
---

Each fit runs two decks from ``model/decks/`` at the corner that signoff gives, on the same cells as the other
benches (the extracted core, the other blocks as schematics).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Run
     - Rule
   * - :math:`G`
     - ac of the whole circuit from each input (``small.sp``)
     - magnitude at 10 MHz
   * - :math:`f_p`
     - the same
     - the frequency above 10 MHz at which the magnitude is 3 dB under :math:`G`
   * - :math:`V_{os}`
     - operating point (``small.sp``)
     - v(outp) - v(outn)
   * - :math:`i_n`
     - noise to v(outp,outn) (``small.sp``)
     - output noise from 1 MHz to 1 GHz over :math:`G`, over :math:`\sqrt{\pi f_p/2}`
   * - :math:`L`, :math:`k`
     - operating points of each input at dc currents from 0 to 300 uA through bias, core, clamps, second
       combiner, balun and comparator load, with ref held at the rest level of sum and each operating point
       started from the rest levels of ``small.sp`` (``chain.sp``)
     - least squares of :math:`f` against the rise of the static output, with the slope at rest as the linear
       output

The keeper of the second combiner is held off in the static sweep. It is meant to hold sum only past the balun's
full swing, so the signal path is fitted without it, and the model row then checks that the keeper leaves the
pulses alone up to 250 uA. A keeper that engages early clips the transistors' pulses but not the model's.

The same fit then runs ``pulse.sp``, the transistor pulse bench: 10, 30 and 60 uA, and 120 and 250 uA between
the linear range and the clamp level, on each input in turn. Each input has one transient with its five pulses
45 ns apart, the largest first, and each peak is taken from the level just before its pulse, because the low-pass
keeps a little of every pulse. It prints ``err_db``, the largest gap in dB between
the model's peak and the transistors', and exits non-zero when a run or a fit fails. The row ``clamp_threshold``
keeps the clamp level above 250 uA at every corner.

Use
---

``python3 model/tica.py PARAMS.json --input N --peak-ua A`` prints ``peak_mv`` and ``crossing_ps`` (the model's,
earlier than the transistors', from the pulse start) for one input. ``make model CORNER=tt`` fits the model at one
corner and copies its parameters to ``build/model/tt.json``. ``make walk`` draws the walk error of every corner
from the model of the last signoff run into ``doc/walk_error.png`` and ``doc/walk_error.rst``.

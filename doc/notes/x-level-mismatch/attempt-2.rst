x level under mismatch, attempt 2
=================================

Change
------
The replica sink 2 % wider (20.4/1 in place of 20/1), so that the four sinks carry 2 % less than the replica and a
dark x sits above rx on nearly every die. The restorer then holds each dark x at its own target, and the rows see the
restorer's offset in place of the raw spread. The restorer is as designed. The patch is
``benches/variants/xlevel_dark_restorer.patch``.

Why
---
A restorer that only adds sink current can hold a dark x at rx only where that x sits above rx. The raw spread is 0.7 %
at one sigma, and the restorers' own spread about 0.2 % (x level under mismatch, section Contributors).

Result
------
``signoff sim signoff/tica.toml levels --corner tt,ss_cold --schematic --samples 30`` and ``signoff sim
signoff/tica.toml linearity threshold overload ambient_step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --schematic``
on a copy of the project with the patch, 2026-12-21, on the design of commit 9817771.

- x_level_a_mismatch 1.93 % and x_level_b_mismatch 1.91 %, both at tt, against 2.40 and 2.56 % for the design. The
  mean moves below zero, and the dice whose raw x still sits under rx keep their spread.
- The linearity bench stopped at every corner, its output still moving by 10.0 to 19.3 uV before a pulse against the
  10 uV of its check.
- The threshold bench stopped at tt, ss_cold and ff_cold, input 1 standing 130 to 163 uV off its rest level against
  100 uV.
- The recovery row missed, 6.75 mV at ff_cold against 5 mV.
- ambient_step stayed met, 4.52 mV at ss_hot.

Why it falls short
------------------
A restorer at work in the dark answers each ordinary pulse. Its sinks carry about 5 uA each in the dark (2 % of a
sink's current), and that is enough for the loop to move the output after every pulse of the linearity and threshold
benches and after the 2 mA pulse of the recovery row. An
offset large enough to keep every die above rx needs about 3 sigma of the raw spread, 2 % or more, which makes the
standing current and the pulse response larger still.

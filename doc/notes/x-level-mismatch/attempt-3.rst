x level under mismatch, attempt 3
=================================

Change
------
The replica sink 2.5 % wider (20.5/1), as in attempt 2, and a restorer built to hold a dark x at rx without the
pulse response of attempt 2: a pfet_01v8_lvt error pair of 2/0.5 whose tail is a pfet of 0.5/1 with its gate on x, so
that the tail dies while x stands far above rx, into an nfet mirror of 1/1 and the 0.65 pF integrator. Floor and sinks
as designed. The patch is ``benches/variants/xlevel_dark_pfet_restorer.patch``.

Why
---
Attempt 2 failed on the restorer's answer to pulses in the dark. A tail that x itself cuts off stops the restorer
during a large pulse, and a small pair puts little charge on x.

Result
------
The same two runs as in attempt 2, on a copy of the project with this patch, 2026-12-21, on the design of commit
9817771.

- x_level_a_mismatch 7.27 % and x_level_b_mismatch 6.07 %, both at tt, with 2.0 and 1.7 % at one sigma. The rows
  now see the small pair's offset in place of the raw spread.
- The linearity bench stopped at four corners, the output moving by 10.1 to 12.2 uV before a pulse against 10 uV.
- The threshold bench stopped at ss_cold, input 1 108 uV off its rest level against 100 uV.
- The recovery row missed, 5.75 mV at ff_cold against 5 mV, and ambient_step missed, 6.32 mV at ss_hot against 5 mV.

Why it falls short
------------------
Even this small pair lets the pulse benches stop, and a pair large enough for a low offset puts more charge on x:
an 8 um2 nfet pair moved the output by 12 uV 20 ns after a 60 uA pulse at ss_hot (DC restorer, section Failures met
on the way). Together with attempts 1 and 2 this leaves the rows out of reach: a restorer that only adds current leaves the
core's 1.56 % at 3 sigma, and one that holds a dark x at rx works in the dark and moves the output after ordinary
pulses by more than the linearity, threshold and recovery checks allow.

x level under mismatch, attempt 1
=================================

Change
------
The replica of one input in the bias block at full scale in place of a quarter, each device the core's or the
clamp's own: sink 79.8/1, cascode 80/0.5, M1 copy 64/0.15, booster load copies 32/0.15 and their source 26.68/0.35,
clamp copy 1000/0.18. The degeneration copy is 16 of the core's units, four in series by four in parallel, and the R1
copy 32 of R1's units, eight in series by four in parallel, so each copy keeps the core's ratio of head to body. The
sink copy is 0.25 % narrower than 80 um, which keeps a dark x 0.03 to 0.12 % under rx and the ambient step met. The
patch is ``benches/variants/xlevel_full_replica.patch``.

Why
---
The replica at a quarter gave about as much spread as the core (x level under mismatch, section Contributors): its
sink 0.32 %, its R1 copy 0.30 % and its degeneration 0.20 %. At full scale each falls by half.

Result
------
``signoff sim signoff/tica.toml levels --corner tt,ss_cold --schematic --samples 30`` on a copy of the project with
the patch, 2026-12-21, on the design of commit 9817771. The rows' figure, the mean plus 3 sigma on the larger side:

.. list-table::
   :header-rows: 1

   * - Row
     - Design
     - Attempt 1
   * - x_level_a_mismatch
     - 2.40 % (ss_cold)
     - 1.93 % (tt)
   * - x_level_b_mismatch
     - 2.56 % (ss_cold)
     - 2.19 % (ss_cold)

The linearity, recovery, clamp_share, clamp_threshold and ambient_step rows stayed met on the same copy
(``signoff sim signoff/tica.toml linearity threshold overload ambient_step --corner tt,ss_hot,ss_cold,ff_cold,ff_hot
--schematic``): 3.33 %, 3.85 mV, 0.022 %, 559.9 uA and 3.45 mV at their worst corners. The change costs 0.51 mW at tt
(power bench on the design before the booster source of 120/0.35, 2026-12-21) and about 1,900 um2 of devices,
estimated from the pitches of the drawn core, a tenth of the bias block's area budget.

Why it falls short
------------------
The core's own R1 and sink degeneration, both drawn, give 0.52 % at one sigma, 1.56 % at 3 sigma, whatever the
replica. The attempt is not kept, since it pays power and area for rows that stay missed.

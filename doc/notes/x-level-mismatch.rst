x level under mismatch
======================

The rows x_level_a_mismatch and x_level_b_mismatch hold xa_err_pct and xb_err_pct of the levels bench,
100 ((vdd - x) / (vdd - rx) - 1), within 1 % at 3 sigma about the mean of 30 mismatch samples at tt and ss_cold. Both
rows are out of reach after the three attempts recorded in ``doc/notes/x-level-mismatch/``. On the extracted core the
design gives 1.75 % for pair a and 1.66 % for pair b, both at tt (``signoff run signoff/tica.toml --release`` of
2026-12-21 started at 14:23). On the schematic netlists it gives 2.40 and 2.56 %, both at ss_cold (``signoff sim
signoff/tica.toml levels --corner tt,ss_cold --schematic --samples 30``, 2026-12-21), and the attempts below are
held to those. The extracted netlist holds the same resistor units as the schematic but lists the core's devices
in another order, so its samples draw other numbers, and with 30 samples sigma itself is uncertain by about 13 % at
one sigma. No run was made to tell that from a real difference.

How x and rx are set
--------------------

x of a pair sits R1 times the current of its two sinks below vdd. rx sits the replica's R1 copy times the replica
sink's current below vdd, and the replica loop sets the gate of all five sinks. The figure is therefore the ratio of
R1 to its copy times the ratio of the pair's two sinks to the replica's sink. What moves the replica's current without
touching that ratio (the M3 and R4 copies, the divider, the error amplifier) moves all sinks alike and leaves the
figure.

In the dark each restorer rests on its floor while its pair's x stays under the restorer's target, a few millivolts
above rx. A sample whose x stands higher makes the restorer add sink current and pull that x down to the target, so
the restorer cuts off part of the side above rx and nothing of the side below it.

Contributors
------------

One sigma of xa_err_pct and xb_err_pct, in %, with the restorers' sinks cut off. The estimates use the kit's matching:
2.06 % / sqrt(w l) on the body and 6.3 % / sqrt(w) on the head of a res_high_po, 3.36 mV um / sqrt(w l) on an
nfet_01v8 threshold. One R1 unit (2 by 5.53 um) then has 0.84 % and one degeneration unit (4 by 4.1 um) 0.73 %, and a
sink's current moves by 0.56 of its degeneration's change. The runs gave mismatch to one group of devices at a time,
with the other devices' mismatch divided by 1e6 through mult; they were made with a script on copies of the levels
bench's sample decks of 2026-12-21, which is not part of the project.

.. list-table::
   :header-rows: 1

   * - Devices with mismatch
     - Estimate
     - Runs at tt
   * - R1 of the pair, 4 units (core)
     - 0.42
     - 0.41 / 0.50
   * - the pair's two sink degenerations, 1 unit each (core)
     - 0.29
     - 0.29 / 0.30
   * - the pair's two sink thresholds, 80/1 (core)
     - 0.11
     - 0.14 / 0.11
   * - replica sink, 20/1
     - 0.32
     - 0.32
   * - R1 copy, 8 units
     - 0.30
     - 0.30
   * - replica degeneration, 4 units
     - 0.20
     - 0.19
   * - every other device
     - under 0.02
     - under 0.02
   * - all, restorers cut off
     - 0.70
     - 0.85 / 0.74

The core alone, whose R1 and degeneration are drawn, gives 0.52 %, so 1.56 % at 3 sigma before the replica, the
mean or the restorer add anything. A replica of any size leaves that share. R1 of 16 units and each degeneration of
4 units in a redrawn core would bring the core to about 0.26 %, and with a replica at full scale the whole to about
0.38 %, which is 1.14 % at 3 sigma.

A restorer that holds a dark x at rx in both directions would replace the raw spread by its own offset, but it must
then work in the dark. It adds a loop around every input at tens of kilohertz to a megahertz, and the attempts show
it answering the ordinary pulses of the linearity, threshold and recovery benches by more than their checks allow.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Attempt
     - Pair a
     - Pair b
     - What else it broke
   * - 1, replica at full scale
     - 1.93 % (tt)
     - 2.19 % (ss_cold)
     - nothing; 0.51 mW and about 1,900 um2 more
   * - 2, restorer holding a dark x, replica sink 2 % wider
     - 1.93 % (tt)
     - 1.91 % (tt)
     - linearity and threshold checks stop, recovery 6.75 mV
   * - 3, restorer with a pfet pair holding a dark x, replica sink 2.5 % wider
     - 7.27 % (tt)
     - 6.07 % (tt)
     - linearity and threshold checks stop, recovery 5.75 mV, ambient step 6.32 mV

The design is unchanged by the attempts. Each is a patch in ``benches/variants/`` and its record gives the run.

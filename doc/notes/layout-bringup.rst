Layout bring-up of the core
===========================

The drawing functions of ``layout/core.py`` were first brought up on a small test cell, then on one buffer alone, then on the whole core, each time with DRC in the kit's KLayout deck and Magic's full rules and with LVS. The cascodes and the capacitors Cs were added to the whole core later. The failures met on the way and their fixes follow.

.. list-table::
   :header-rows: 1

   * - Stage
     - Failure
     - Fix
   * - test cell
     - The corners of the tap ring broke the spacing of li and metal 1.
     - The ring is drawn with continuous li and metal 1 on all four sides.
   * - test cell
     - Contacts stood out of li on the 4 um pfet stripes.
     - Contacts are centred on each stripe by one shared function, which also serves the M3 fingers.
   * - test cell
     - Resistor heads sat too close to an n-tap.
     - Taps stand at least 0.6 um from a resistor head.
   * - test cell
     - A metal 2 crossing shorted vdd to vss.
     - The crossing moved to metal 3.
   * - one buffer
     - The gate pad of M2 touched the last source stripe of the booster source, which shorted the input to vdd in LVS.
     - The pad sits on the other side of M2.
   * - one buffer
     - Two implant spacings between neighbouring devices were too small.
     - Both were widened.
   * - whole core
     - An implant gap between the buffers' taps and the substrate ring, the buffers' taps running into the strip's n-well, and inverted coordinates of the lower strip n-taps, which left one contact and raised latch-up errors.
     - Each was redrawn. The strip's n-wells join the rings of the four deep n-wells, which also keeps the deep n-well spacing.
   * - whole core
     - M3 fingers of 12 um broke a contact enclosure in a trial with other sizes.
     - The stripe contacts come from the shared function above.
   * - whole core
     - xb carried 59.6 fF against 55.4 fF on xa, because both of its legs crossed the bias band.
     - xb was routed again, and the two carry 55.7 and 54.9 fF.
   * - cascodes and Cs
     - The link of d3b lands on a bus of each row where the two rows' buses lie next to each other, and its via pads came 0.13 um apart on metal 2.
     - The two pads are joined in metal 2.
   * - cascodes and Cs
     - The metal 4 over the top plate of Cs came 0.3 um from a vdd rail, where metal 4 wider than 3 um needs 0.4 um.
     - The metal 4 stops 1 um short of the rail's centre line.
   * - cascodes and Cs
     - The middle of the M3 and cascode rows lay 15 um from the strip's n-taps, beyond the latch-up distance of Magic's rules (LU.3).
     - An n-tap runs across the bus zone of each half, with li only so that it passes under the fingers' metal 1.
   * - cascodes and Cs
     - The contacts of that n-tap came within 0.17 um of those of the side taps.
     - Its diffusion stops at the side taps, and only its li runs on over them.

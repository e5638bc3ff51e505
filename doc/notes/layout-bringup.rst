Layout bring-up of the core
===========================

The drawing functions of ``layout/core.py`` were first brought up on a small test cell, then on one buffer alone, then on the whole core, each time with DRC in the kit's KLayout deck and Magic's full rules and with LVS. The failures met on the way and their fixes follow.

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

Layout of the core
==================

The core holds the four RGC buffers and the two first combiners of ``circuits/core.sp``. ``layout/core.py`` draws it with klayout.db, and ``make gds`` writes ``build/gds/core.gds``. Its device sizes are constants at the top of the script and equal those of ``rgc.sp`` and ``comb1.sp``, and every position follows from them.

.. image:: core.png

``make core-png`` draws the picture above from the GDS with ``layout/png.py``.

Floorplan
---------

The two pairs sit on the two diagonals of a 2 by 2 array, rgc1 and rgc2 (pair a) on one and rgc3 and rgc4 (pair b) on the other, so both pairs share one centroid. Each buffer is mirrored so that the drain bus of its M1 faces the centre strip and its input faces the outer edge. A band between the upper and the lower buffers carries nsink, ncas and pboost on metal 4 past all four channels.

The centre strip holds, from top to bottom:

- R1 of both pairs, ten units in a row (dummy, A, B, B, A, A, B, B, A, dummy). Each pair's R1 is two units in series by two in parallel, of the same size as the units of the replica in the bias block.
- M3 of both pairs in two rows mirrored about the band, the fingers interleaved A, B, B, A one by one about the same centre, with the letters swapped in the lower row.
- Rs of both pairs, two rows of six units (dummy, A, B, B, A, dummy), two in series by two in parallel like R1.

The dummy resistors have both ends on vdd, so LVS drops them. Each x route runs on metal 4 from the M1 drain bus to its pair's line in the strip, and the two routes of a pair are alike in length and layer.

Wells
-----

Each M1 sits in an isolated p-well tied to its own input, and each xd1 in one tied to its own mid. The p-wells of one buffer share a deep n-well held at vdd by its n-well ring, with an n-well wall between them. The n-wells of the strip's pfets and resistors join the rings of the four deep n-wells. A substrate tap ring at vss surrounds the core. Magic extracts the junctions of the p-wells with the deep n-well, so the schematic carries no estimate of them.

Ports
-----

Every port of ``circuits/core.sp`` is labelled on metal in the top cell: in1 to in4 and boost1 to boost4 on metal 3, gate1 to gate4 on metal 2, nsink, ncas, pboost and vdd on metal 4, ia and ib on metal 3 and vss on metal 1. The inner nets xa and xb are labelled on metal 3, so that benches of the whole circuit can probe x of each pair on the extracted netlist.

Sign-off
--------

``signoff run signoff/core.toml`` of 2026-12-20 gives the figures below. The core's own row runs the core with the photodiodes, the clamps, the bias block and the second combiner around it.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 50 devices and 19 ports match
   * - Area
     - 6412 um2, 85.9 by 74.7 um
   * - Extracted wiring
     - 1144 fF in all; xa 54.9 fF and xb 55.7 fF, each input 41.7 fF, ia 34.6 fF and ib 37.8 fF
   * - Bandwidth from each input to its pair's output current (row core_bw, at least 220 MHz)
     - 269 MHz at ss_hot, 377 MHz at most
   * - Layout fault: one M3a gate finger contacted to xb
     - caught by LVS, seven pfet_01v8_lvt in the layout against six in the schematic

The 220 MHz limit of the core's row comes from the chain's budget. At ss_hot the whole input gives 151 MHz and the core 269 MHz, so the stages after the core (the sum node on R4 and the balun) act as one pole near 180 MHz when the two are added as the squares of their time constants. With that pole, the core must hold 220 MHz for the chain to reach the 140 MHz of the specification.

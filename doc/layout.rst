Layout of the core
==================

The core holds the four RGC buffers and the two first combiners of ``circuits/core.sp``. ``layout/core.py`` places and routes it with klayout.db, using the drawing functions of ``layout/devices.py`` (MOS with fingers, res_high_po units, MIM and MOS capacitors, taps, rings, vias and wires), and ``make gds`` writes ``build/gds/core.gds``. Its device sizes are constants at the top of the script and equal those of ``rgc.sp`` and ``comb1.sp``, and every position follows from them.

.. image:: core.png

``make core-png`` of 2026-12-21 drew the picture above from the GDS with ``layout/png.py``.

Floorplan
---------

The two pairs sit on the two diagonals of a 2 by 2 array, rgc1 and rgc2 (pair a) on one and rgc3 and rgc4 (pair b) on the other, so both pairs share one centroid. Each buffer is mirrored so that the drain bus of its M1 faces the centre strip and its input faces the outer edge. A band between the upper and the lower buffers carries nsink, ncas, pcas and pboost on metal 4 past all four channels.

Each buffer has three rows. The sink stack, its degeneration and the booster M2 sit next to the band, the booster load xd2 and the booster source xmp in the middle, and the deep n-well with the p-wells of M1 and xd1 at the outer edge. The middle row keeps the height that xmp had with 10 um fingers, because the routes of x to the centre strip are placed for it.

The centre strip is mirrored about the band, with the letters of the two pairs swapped in the lower half. Outward from the band it holds:

- the cascodes xmc3 of both pairs in two rows of 16 fingers, interleaved A, B, B, A finger by finger about the centre. Their gates face the band and share one pcas bus, which lies under the pcas line of the band.
- the source and drain buses of the cascodes and of M3, with an n-tap across them.
- M3 of both pairs in two rows of 24 fingers, interleaved in the same way about the same centre.
- R1 of both pairs in the upper half, ten units in a row (dummy, A, B, B, A, A, B, B, A, dummy), and Rs of both pairs in the lower half, two rows of six units (dummy, A, B, B, A, dummy). Each is two units in series by two in parallel, of the same size as the units of the replicas in the bias block.

The 22 by 22 um MIM capacitor Cs of comb1a lies over M3 and R1 in the upper half, and that of comb1b over M3 and Rs in the lower half, as its mirror image. The metal 3 plate of each is tied to the substrate ring at the outer edge (vss), and metal 4 joins its top plate to the src link of its pair. The dummy resistors have both ends on vdd, so LVS drops them.

Links on metal 3 cross the band in the middle of the strip and join the two halves of d3, src, ia and ib of each pair. Other metal 3 must keep 1.34 um from a MIM capacitor, so the rest runs on three metal 3 tracks at each side of the strip, clear of the plates. xa takes the inner tracks and xb the middle ones, and the outer tracks carry src from the lower M3 row to Rs. Each x route runs on metal 4 from the M1 drain bus to its pair's track, and the two routes of a pair are alike in length and layer.

Wells
-----

Each M1 sits in an isolated p-well tied to its own input, and each xd1 in one tied to its own mid. The p-wells of one buffer share a deep n-well held at vdd by its n-well ring, with an n-well wall between them. One n-well holds the whole strip. It joins the rings of the four deep n-wells and the n-wells of the four booster sources. A substrate tap ring at vss surrounds the core. Magic extracts the junctions of the p-wells with the deep n-well, so the schematic carries no estimate of them.

Every p-diffusion must lie within 15 um of an n-tap. The strip's n-taps run along both of its sides and across the bus zone of each half, where the tap has li only, under the metal 1 of the fingers.

Ports
-----

Every port of ``circuits/core.sp`` is labelled on metal in the top cell.

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
   * - in1 to in4, boost1 to boost4, ia, ib
     - metal 3
   * - gate1 to gate4
     - metal 2
   * - nsink, ncas, pboost, pcas, vdd
     - metal 4
   * - vss
     - metal 1

The summing nodes xa and xb are labelled on metal 3 and are ports of the core, through which the restorers sense x of each pair and benches of the whole circuit probe it on the extracted netlist.

Sign-off
--------

``signoff run signoff/core.toml`` of 2026-12-21, run after the booster source was redrawn at 120/0.35 in 36 fingers, ended SIGNOFF PASS with the figures below. The core's own row runs the core with the photodiodes, the clamps, the bias block and the second combiner around it.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 54 devices and 22 ports match
   * - Area
     - 8484 um2, 105.0 by 80.8 um
   * - Extracted wiring
     - 1749 fF in all
   * - Bandwidth from each input to its pair's output current (row core_bw, at least 220 MHz)
     - 222.3 MHz at ss_hot, 302.9 MHz at most, with the clamps of 1000/0.18 and the restorers around the core
   * - Layout fault: one M3a gate finger contacted to xb
     - caught by LVS, three pfet_01v8_lvt in the layout against two in the schematic

The 220 MHz limit of the core's row comes from the chain's budget. In the runs of 2026-12-20, before the cascodes, the whole input gave 151 MHz at ss_hot and the core 269 MHz, so the stages after the core (the sum node on R4 and the balun) act as one pole near 180 MHz when the two are added as the squares of their time constants. With that pole, the core must hold 220 MHz for the chain to reach the 140 MHz of the specification.

Layout of the clamp and the second combiner
===========================================

``layout/clamp.py`` and ``layout/comb2.py`` draw ``circuits/clamp.sp`` and ``circuits/comb2.sp`` with the same drawing functions as the core, and ``make gds`` writes ``build/gds/clamp.gds`` and ``build/gds/comb2.gds``. Each leaf has its own sign-off configuration, ``signoff/clamp.toml`` and ``signoff/comb2.toml``, with one row on the block alone, and ``signoff/tica.toml`` lists both layouts, so the rows of the whole circuit simulate their extracted netlists.

Clamp
-----

The clamp pfet (1000/0.18) is one row of 20 fingers of 50 um. Every finger is a device of its own in the extracted netlist, and the whole circuit simulates four clamps, so the fingers are long and few. Its n-well holds an n-tap ring on the input, so the body is the input, and a p-tap ring on vss surrounds the well. The drain is the clamp's return (ret), which the top takes to a port of its own, and only the ring touches the substrate, because two nets that both tap it are one net to the extraction. The sources face the bottom edge and the drains the top edge, past the gate bar. vclamp leaves the gate pad on metal 3.

The clamp must carry a 20 mA pulse, so both buses are sized for it at 1 mA for each um of metal 1 or metal 2 width. Two metal 2 sheets lie over the row. The in sheet covers the lower half of the fingers and runs out past the bottom edge, and the ret sheet covers the upper half, the gate bar and the n-tap ring up to the edge of the n-well. Each source and drain stripe reaches its sheet through a column of via1 along its own half. The current crosses each sheet over the row's full 11 um.

The block takes 817 um2, against 400 um2 planned. The diffusion of the row alone is about 560 um2 with the 0.36 um stripes of ``layout/devices.py``, so 1000 um of gate at l = 0.18 does not fit in 400 um2.

Extraction adds 330 fF of wiring (clean-clone CI run of 2026-12-21 started at 20:18), most of it from in to the return and to the substrate (the n-well over the substrate, the metal 2 sheets over the stripes of the other net, and the interleaved stripes themselves). ``signoff/clamp.toml`` extracts the clamp with wire resistance (``parasitics = "rc"``), so its row sees the drop of the pulse current in the metal. ``signoff/tica.toml`` takes it with capacitance only, because wire resistance brings thousands of resistors into every clamp (7,810 in the clamp of 20 fingers), and with the first clamp of 100 fingers a bench of the whole circuit ran more than ten times as long.

Second combiner
---------------

The route resistors rwa and rwb are straight metal 1 strips of 1 by 40 um under the kit's metal 1 resistor marker (68/13, met1.res), which Magic reads as rmetal1 and extracts as sky130_fd_pr__res_generic_m1. ia and ib enter at the left ends and a metal 1 bar joins the right ends on sum. R4 is one res_high_po unit of 2 by 6.77 um, laid along x above the strips with its sum head beside the keeper's sources. The keeper xmk (20/0.15 in 4 fingers) is turned so that its drain bus (vdd) lies on the right edge, and a p-tap on vss runs along the top edge. Metal 2 joins R4's sum head, the keeper's source bus and the bar. The block takes 320 um2 (42.1 by 7.6 um).

Magic puts the capacitance of each strip on the resistor's body, which the extracted netlist holds as a floating net, so sum carries only about 7 fF of its own wiring. The wire-load estimate of 60 fF for the routes from sum to the balun and the low-pass is no longer in ``comb2.sp``. ``tica.sp`` holds it with the other route estimates until the top is drawn.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Layer
   * - clamp
     - in, ret
     - metal 2
   * - clamp
     - vss
     - metal 1
   * - clamp
     - vclamp
     - metal 3
   * - comb2
     - ia, ib, vss
     - metal 1
   * - comb2
     - sum, vkeep, vdd
     - metal 2

Sign-off
--------

``signoff run signoff/clamp.toml`` (the clamp in 20 fingers) and ``signoff run signoff/comb2.toml`` of 2026-12-21 both ended SIGNOFF PASS. DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the layout fault passed in each, and each row was met at all five corners on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - ff_hot
   * - clamp_current (mA)
     - at least 20
     - 62.6
     - 55.5
     - 40.5
     - 70.6
     - 89.1
   * - keeper_rest (%)
     - at most 0.2
     - 7.7e-6
     - 1.6e-4
     - 1.4e-6
     - 8.3e-7
     - 2.7e-4

clamp_current is the clamp's current with the input at the lower of 1.98 V and vdd + 0.3 V, the highest level that rows in_peak and in_over_vdd allow during a 20 mA pulse, with vclamp from the bias block. M1 turns off as the input rises, so the clamp must take the whole pulse there.

keeper_rest is the keeper's current over R4's, with sum 2 % under its rest level of 32/49 of vdd and vkeep from the bias block. The replica loop sets sum through a copy of R4 that has no keeper, so the keeper's share of R4's current raises sum by the same share unseen by the loop. The keeper is given a tenth of the 2 % that row sum_level allows.

The layout faults are the clamp drawn without its n-tap ring, which leaves the n-well floating, and the metal 1 resistor marker over rwa alone, which shorts ib to sum. LVS caught both.

Layout of the low-pass and the DC restorer
==========================================

``layout/lpf.py`` and ``layout/restore.py`` draw the low-pass and the DC restorer with the functions of ``layout/devices.py``, and ``make gds`` writes ``build/gds/lpf.gds`` and ``build/gds/restore.gds``. Each block is signed off alone by its own configuration (``signoff/lpf.toml`` and ``signoff/restore.toml``). ``signoff/tica.toml`` lists the low-pass's layout for the rows of the whole circuit and simulates the restorer from its schematic, because the planted fault of the restorer's integrator would not reach an extracted netlist.

Low-pass
--------

The 1 Mohm resistor xr is drawn as 18 straight res_high_po units of 0.35 by 56.1 um, joined end to end in metal 1, so that LVS adds them up to the 1009.8 um of the schematic. A bent resistor would not be measured reliably. The resistor has the least width of the kit because its own capacitance to the substrate takes charge from sum during a pulse and hands it to ref afterwards. Drawn at 0.5 um it moved the output by 22 uV between 19 and 25 ns after a 20 uA pulse at tt, and at 0.35 um by 12 uV, with the tail gone within about 35 ns (func bench on the extracted netlists, 2026-12-21). The units lie under the 63 by 63 um MIM capacitor, whose metal 3 plate is bot and whose top plate is out. A substrate tap ring at vss surrounds the block and serves as the resistor's body. in and out leave the resistor on metal 2 below the plate, and out climbs to the top plate beside it.

DC restorer
-----------

The restorer is built in five rows. From the bottom they hold:

- the sinks xsa and xsb and the floor's sink copy xfs, each in four fingers of 4 um, with their sources on the substrate tap along the bottom edge.
- the error pair, with xfc and xfl beside it. xpa and xpb have two fingers each, 1.0 and 1.07 um wide, in one diffusion in the order xpa, xpb, xpb, xpa about the drain of xpb. All four fingers are centred on one line, so both devices share one centroid. A dummy finger with every terminal on vss closes each end.
- the tail mirror and the nfet mirror, with xtt and xnc in one diffusion and xtd and xna in another above it. The gates of each mirror meet on the buses between the two.
- xfp, whose 20 um gate is contacted on the rx line, and an n-tap at vdd.
- the pfet loads, that is xtp, then xld with xlb, then xla with xlc. The two devices of each mirror lie side by side and share their source stripe.

The 18 by 18 um integrator capacitor lies over the upper four rows. Its metal 3 plate is vss and reaches the vss buses through a tab at its left side, because no via2 may lie under the capacitor. ctl runs on metal 3 at the right edge, clear of the plate, and joins xlc, xnc, xfl and the top plate. Every other route is on metal 1 and metal 2. The lines between the pair and its loads cross the long gates of the mirrors and of xfp, and the taps under them carry li only.

Where fingers of two widths share a diffusion, the narrower finger keeps 0.1 um of the stripe between them, so that no poly runs beside the wider diffusion.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Block
     - Ports
     - Layer
   * - lpf
     - in, out
     - metal 2 (out also on the top plate, metal 4)
   * - lpf
     - bot
     - metal 3
   * - lpf
     - vss
     - metal 1
   * - restore
     - x, rx, ina, inb, gate
     - metal 2
   * - restore
     - ctl
     - metal 3
   * - restore
     - vdd, vss
     - metal 1

Sign-off
--------

``signoff run signoff/lpf.toml`` and ``signoff run signoff/restore.toml`` of 2026-12-21 both ended SIGNOFF PASS with the figures below, on the extracted netlists at the five corners.

.. list-table::
   :header-rows: 1

   * - Check
     - Low-pass
     - DC restorer
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
     - no violation
   * - LVS
     - 2 devices and 4 ports match
     - 18 devices and 8 ports match
   * - Area
     - 4434.7 um2, 65.7 by 67.6 um (the plate sets it)
     - 606.9 um2, 22.5 by 27.0 um
   * - Extracted wiring
     - 420.8 fF
     - 122.9 fF
   * - Own row
     - corner 14.5 kHz (ss_hot) to 26.1 kHz (ss_cold), 18.6 kHz at tt, at most 100 kHz
     - x above rx by 0.50 to 0.89 % of the drop of rx below vdd (3.2 to 4.4 mV), at most 1 %
   * - Layout fault
     - one link across two resistor units, caught by LVS
     - the pair's widths exchanged, caught by LVS

The restorer's row runs the block with the core, the clamps, the bias block and the second combiner around it and 50 uA of dc on every input. Its limit of 1 % is the one of the row x_level, and the drop of rx below vdd is least at ff_hot (360 mV), where the row comes closest.

On the schematic the restorer holds x 2.9 to 3.9 mV above rx at the five corners. The extracted block gives 0.3 to 0.9 mV more at tt, ss_hot, ss_cold and ff_cold and 0.2 mV less at ff_hot. The pair's two fingers of each side are the cause, because the models read each finger at its own width of 1.0 or 1.07 um. The schematic with nf=2 on xpa and xpb gives 3.79 mV at tt and 4.07 mV at ss_cold, against 3.80 and 4.23 mV extracted (only those two corners were run). The low-pass figures are those of the resistor at 0.35 um (``signoff run signoff/lpf.toml`` of 2026-12-21, after the change).

Layout of the balun
===================

``layout/balun.py`` draws the balun of ``circuits/balun.sp`` with the drawing functions of ``layout/devices.py``, and ``make gds`` writes ``build/gds/balun.gds``. Its device sizes are constants at the top of the script and equal those of the schematic. The estimates of the routes from outp and outn to the comparator (30 fF each) moved from ``balun.sp`` to ``tica.sp``, and ``signoff/tica.toml`` lists the layout.

Floorplan
---------

A substrate tap ring at vss surrounds three bands. The load resistors lie on their side in the upper band, with the outputs at their left heads and vdd at their right heads. The pair and the tail share the middle band, drawn upside down so that their source and drain buses face the loads. The degeneration resistors stand in the lower band, with sp and sn at their upper heads and tail at their lower heads.

The pair is one row of 16 fingers of 10 by 0.5 um, interleaved A, B, B, A about one centre (A is xmp, B is xmn), with a dummy finger on its own island at each end. Each dummy has its source, drain and gate on vss. The row is drawn by ``finger_row`` through a pen that turns its p implant into an n implant, because ``finger_row`` draws the implant of a pfet row. A p-tap between the pair and the tail keeps every n-diffusion within 15 um of a p-tap.

Resistors
---------

Each resistor is two units in parallel at the schematic's length, and each row is dummy, A, B, B, A, dummy, so the two units of one resistor share the centre of the row.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic (um)
     - Units (um)
     - Dummies
   * - xrp, xrn
     - 12 by 15.7
     - two of 6 by 15.7
     - both heads on vss
   * - xlp, xln
     - 6 by 33.8
     - two of 3 by 33.8
     - both heads on vdd

LVS adds the widths of units in parallel, so each pair is compared as the schematic's device, and drops the dummies because both of their heads are on one net. Units in series at the schematic's width would match its length as well (two of 12 by 7.85 um, two of 6 by 16.9 um). The kit's model gives every res_high_po unit a head resistance of about 345.8 ohm um over its width, so by its formula units in series would raise the degeneration from 460 to 496 ohm (7.6 %) and the loads from 1901 to 1970 ohm (3.7 %) at tt. Two units in parallel give 460 and 1900 ohm, and the same mismatch as the schematic's device, whose area they share.

Routes
------

outp and outn each run on metal 3 from the left heads of their load units down to their buses in the row, and both drops have the same length. They land left of the row, where the bus of sn does not reach. sp and sn run on metal 3 from the upper heads of the degeneration resistors up across the row to their source buses, also with the same length. tail runs on metal 3 from the lower heads, between the last two units, up to the tail's drain bus.

The extracted wiring gives outp 24.2 fF and outn 21.5 fF. Most of the difference is to vss (3.9 against 2.8 fF), to vdd (0.8 against 0.2 fF) and to the other side's source (1.8 against 0.3 fF). The A fingers and the A load units lie at the ends of their rows, next to the dummies on vss and vdd. Four other orders of the row's buses, extracted in the same way, gave differences of 2.5 to 3.7 fF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
   * - outp, outn
     - metal 3
   * - inp, inn, ntail
     - metal 2
   * - vdd, vss
     - metal 1

Sign-off
--------

``signoff run signoff/balun.toml`` of 2026-12-21 ended SIGNOFF PASS with the figures below. Its row runs the balun alone with both inputs at 32/49 of vdd, the level at which the bias loop holds sum, ntail from the bias block and the comparator's input stage as the load. It runs the 30 mismatch samples at tt. The other corners were run with ``signoff sim signoff/balun.toml balun_offset --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 30 -j 2`` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 7 devices and 7 ports match
   * - Area
     - 2395 um2, 41.4 by 57.9 um
   * - Extracted wiring
     - 136 fF in all
   * - Output offset, mean and 3 sigma of 30 samples (row balun_offset, within 15 mV)
     - -9.75 to +10.54 mV at tt in the clean-clone CI run of 2026-12-21 started at 20:18, with the bias block's present filters; -10.36 to 9.35 mV at ff_hot, the widest of the five corners, in the run before them
   * - Layout fault: one unit of xlp contacted to outn
     - caught by LVS, xlp 3 by 33.8 um and xln 9 by 33.8 um in the layout

Layout of the bias block
========================

``layout/bias.py`` draws the bias block of ``circuits/bias.sp`` with the drawing functions of ``layout/devices.py``, and ``make gds`` writes ``build/gds/bias.gds``. Its device sizes are constants at the top of the script and equal those of the schematic. The block is signed off alone by ``signoff/bias.toml``. ``signoff/tica.toml`` simulates it from its schematic, because its extracted netlist, 329 device instances against the schematic's 106, would make every run of every bench dearer, and the two circuit faults planted in it would not reach an extracted netlist. The wire-load estimates of the schematic (cwr on refa, cwt on ntd and cwl on loopb) are gone, since the extracted netlist carries the wiring.

Floorplan
---------

The transistors lie in five bands at the lower left, each over its own tap strip. From the bottom they hold:

- the constant-gm reference, the start-up devices, and the tail mirror on ntd with its copies xmnc, xmot and xnq3, the keeper gate's xmkd and the replica's xd2r.
- the error pair, xnk3, the cascode gate's xmcd and xmcs, and the replica's sink xmsr and cascode xmcr beside the deep n-well of xm1r and xd1r.
- the pfet mirror on refa and xmpk, in the n-well on vdd.
- the pfet mirror on cmir, the booster load copy (xmpb with xmsp), and xmpc, xc3r and xm3r, in the same n-well.
- the error amplifier's load and xsp on vdd, the clamp copy xmrc in its own n-well on rin, and xmpf with xmcl in their own n-well on ctop.

The divider and the replica's resistors stand in rows to the right of the bands. xfq lies under the plate of xcq above the bands, with xrcs, xrc, xrb and xrt beside it. The other filter resistors form a column right of these, and the eight capacitors of the filters and of the replica loop are stacked at the right edge of the block. A substrate tap ring at vss surrounds the block.

The unit devices of each current mirror form one row with a dummy finger at each end, drawn by ``finger_row``. The dummies have source, drain and gate on the row's rail, so LVS drops them.

.. list-table::
   :header-rows: 1

   * - Row
     - Unit (um)
     - Order of the fingers
   * - xmr1 (R) and xmr2 (S)
     - 4/2
     - D S S R S S D
   * - xmpa (A), xmpt (T), xmp1 (P), xmp2 (Q)
     - 10/2
     - D A T P A A Q T A D
   * - xmcm (M) and xmcp (C)
     - 10/2
     - D M C C M M C C M D
   * - xmta (T) and xmna (N)
     - 8/0.5
     - D T N N T D
   * - xmpb (B) and xmsp (S)
     - 3.335/0.35
     - D B S B S B D
   * - xmoa (A) and xmob (B)
     - 2/1
     - D A B B A D
   * - xmla (A) and xmlb (B)
     - 2/2
     - D A B B A D

The smaller copies of the tail mirror (xmnc, xmot, xnq3) follow the xmta row at their own widths, and xmpk (1/20) lies beside the refa row. Each device of the error pair and of its load is drawn as two fingers of half its width, as the schematic has it, because A and B share a centroid only in two fingers each. The replica's devices sit beside the devices that set their gates. xmsr lies next to xmcs (both on loopb), with xmcd and xmcr (ncd and ncas) on either side of the two. xmsp shares the row of xmpb (pbd), xc3r and xm3r follow xmpc (pcd), and the n-well of xmrc lies next to that of xmcl (vcd).

Wells
-----

xm1r sits in an isolated p-well tied to rin and xd1r in one tied to rmid, both in one deep n-well with an n-well wall between them, drawn by ``pocket`` as the core draws M1 and xd1. The n-well of the two pfet bands joins the pocket's ring on vdd, because Magic requires 4.5 um from a deep n-well to any other n-well. xmrc has its own n-well tied to rin, and xmpf with xmcl one tied to ctop. The replicas of R1 and Rs lie over an n-well on vdd, as R1 and Rs do in the core.

The capacitors stand each on its own tap strip. The last nfet capacitor (xcb) and xcp also have a strip above their fingers, so that no diffusion lies more than 15 um from a tap of its kind (LU.2 and LU.3).

Resistors
---------

Every resistor is drawn as straight res_high_po units, joined in metal 1 at alternate heads, and LVS adds up a string of units to the schematic's device. Each unit adds a head, about 345.8 ohm um over its width in the kit's model, so the long filter resistors use few long units.

.. list-table::
   :header-rows: 1

   * - Resistor
     - Schematic (um)
     - Units (um)
   * - xd1 to xd14, xrd1 to xrd4, xr1r1 to xr1r8, xrs1 to xrs4, xr4r1 to xr4r8
     - as drawn
     - one each, with a dummy at each end of every row
   * - xrb, xrt, xrtb, xrcs, xrc
     - as drawn
     - one each, xrcs and xrc side by side between dummies
   * - xft, xfs, xfc, xfp, xfk, xfl
     - 0.5 by 461
     - three of 0.5 by 153.665
   * - xfb
     - 0.5 by 380
     - three of 0.5 by 126.665
   * - xfq
     - 0.5 by 4610
     - 71 of 0.5 by 64.93, under xcq

xrtb stands at the right end of the filter column with its vss head at the bottom, next to the ring, and its pbs head at the top, level with that of xrt. The heads add about 1.4 kohm (0.5 %) to each 300 kohm filter and about 48 kohm (1.6 %) to xfq at tt. The dummy units have both heads on vss, or on vdd over the n-well, because a dummy with its heads on a net of their own leaves that net floating and the operating point singular. The units of w = 0.5 stand 0.3 um apart in the filter column and 0.45 um apart under xcq, which Magic and the kit's deck accept.

Capacitors
----------

Each filter capacitor is a MOS gate (68/16.36 in four fingers, 80/16.36 for xcb) with its MIM centred over it, and xcc of the replica loop is drawn in the same way (36/16.36 in two fingers under a 31 by 16 um MIM). The fingers are long and few because the whole circuit would simulate each as a device of its own, and a tile keeps the width that eight fingers of 8 um gave. Drain, source and body of each MOS gate are on the rail, vss for the nfets and vdd for xcp in its n-well, and its gate is the line. The metal 3 plate reaches the rail bus through a tab beyond the capm, because no via2 may lie under it, and the top plate runs out on metal 4 past the plate's left edge, where the gate pad comes down to it on metal 3. xcq (70 by 70 um) lies over xfq, its plate on vdd and its top plate on pcas.

LVS keeps the MOS capacitors. With drain, source and body on one net and the gate on another, a MOS gate is not a shorted device, and netgen compares it on both sides, gate included. A copy of the layout with the gate of xcs contacted to ncas failed LVS.

Routes
------

Every route is drawn explicitly in ``layout/bias.py``, net by net. A line between groups is a metal 4 track at a fixed height with a metal 3 drop from each pin to it, and a line between bands that lie one above the other is a metal 3 riser at a fixed x, with a via at each bus it crosses on its own net. Metal 2 carries the buses of the devices, and metal 1 the rails. Short drops are drawn as wide as their via pads, so that no notch is left between two pads.

The rails are joined in metal 1 where they can be. The tap strips of bands 1 and 2 run up the left edge from the ring, and those of bands 3 to 5 are joined along the left edge in the same way. The strip of band 4 runs on to the n-well strip of the replica's resistors, and the pocket's n-tap ring reaches the strip of band 3 on its right side. The dummies at the ends of the resistor rows tie the rows of each rail together, the heads of the degeneration copy and of xrtb drop straight to the ring, and the strips of the nfet capacitors run out to the ring's right side. The vss pins of band 5, the divider and the loose resistors meet a metal 4 rail at y = 76.4 um, under xcq, which runs down the left edge to the ring on metal 3. xcq's plate takes vdd from band 5 through its tab, and a metal 4 line along the top of the block carries vdd from the plate to xcp, whose two strips meet in metal 1 at its right end.

The tracks in band 1 and just above it carry the lines of the reference, the start-up and the tail mirror, and the lines that leave for the divider, the replica's resistors and the filter column. The tracks at the height of band 2 carry the lines of the error pair, the cascode gate and the replica. Risers cross the bands at these places:

.. list-table::
   :header-rows: 1

   * - Riser
     - x (um)
     - Joins
   * - ngate
     - 11.0
     - the pfet mirror's bus and both buses of the nfet row
   * - refa
     - 25.64
     - xsi's drain and both refa buses of the pfet mirror
   * - kick
     - 27.3
     - xsn and xsi in band 1 and xsp in band 5
   * - ntd
     - 29.6
     - both buses of the tail row and the pfet mirror's bus, which runs out to it on metal 2
   * - pbd
     - 34.8
     - both buses of xmpb and xmsp and the track of the tail row's bus
   * - oa, loopa
     - 7.0, 8.6
     - the error pair and its loads
   * - ncd, cmir
     - 17.28, 20.6
     - xmcd and xmcs and the cmir mirror
   * - rgate, rin
     - 33.56, 39.1
     - xmsp, xd1r and xm1r, and xmcr, xm1r, xmrc's n-well and xmpf
   * - ctop
     - 52.85
     - the pfet mirror's bus, run out on metal 2, and the n-well of xmpf and xmcl
   * - vcd
     - 54.6
     - xmcl and the track of xmnc, beside the bands
   * - pcas
     - 73.44
     - the top plate and the end of xfq, over the right side of xcq, and xc3r

Each output of the filter column runs down on metal 3 over the column from its top head to the height of its capacitor's tab, and on metal 4 to the tab. ncas and vclamp run on down to their tracks to the bands. The inputs of the column come in on their tracks along band 1 and drop to the bottom heads. Other metal 3 keeps 1.2 um from every MIM plate (capm.2b), so no route crosses a plate on metal 3, and metal 4 crosses the plates only as their own covers.

Ports
-----

Every port of ``circuits/bias.sp`` is labelled in the top cell on one of its routes. rsrc, ngate, rin, rsink and rdeg are ports only for benches to read, as in the schematic.

.. list-table::
   :header-rows: 1

   * - Ports
     - Layer
   * - vdd, vss
     - metal 1, on the left edge
   * - refb
     - metal 2, on its bus
   * - ngate, refa, rin
     - metal 3, on their risers
   * - nsink, ncas, pboost, pcas, ntail, vkeep, vclamp, lpfb, rx, loopa, loopb, rsrc, rsink, rdeg
     - metal 4, on their tracks, except loopa on its riser (metal 3)

Area
----

The block takes 30,633 um2 (185.1 by 165.5 um), against a budget of 20,000 um2. The filters take most of it.

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
   * - MOS gates with their MIMs, eight tiles
     - 10,457
   * - xfq under xcq
     - 4,939
   * - the other filter resistors, in their column
     - 3,125
   * - divider and replica resistors, xrb, xrt, xrcs and xrc
     - 2,359
   * - transistors, in five bands
     - 3,727
   * - ring, routing channels and space left between the parts
     - 6,026

The capacitors and the filter resistors take 18,521 um2 together, close to the budget on their own, so the block cannot meet it without smaller filter devices.

Sign-off
--------

``signoff run signoff/bias.toml`` of 2026-12-21, run on the routes drawn by hand, ended SIGNOFF PASS with the figures below. The row bias_startup runs the block alone, with loopa joined to loopb and refa to refb as in the whole circuit, on the extracted netlist at the five corners.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, the kit's KLayout deck and Magic's full rules
     - no violation
   * - LVS
     - 106 devices and 20 ports match
   * - Area
     - 30,633 um2, 185.1 by 165.5 um
   * - Extracted wiring
     - 2762 fF in all, most of it on vss and vdd (clean-clone CI run of 2026-12-21 started at 20:18, with the gates in four fingers)
   * - Startup ratio (row bias_startup, 0.95 to 1.05)
     - 0.9999985 (ff_hot) to 0.9999999 (ss_hot) at the five corners
   * - Layout fault: one unit of the divider shorted in metal 1
     - caught by LVS, xd9 to xd14 148 um long in the layout against 177.6 um

bias_startup is the voltage on xrb 30 us after vdd ramps from 0 V over 1 us, over its operating-point value. A ``.nodeset`` on ngate and rsrc keeps the operating point off the state with no current. The limits are those of the whole circuit's startup row, because the reference and its start-up lie wholly in this block. rsrc rests at 89.9 mV at tt, 103.1 mV at ss_hot, 75.7 mV at ss_cold, 79.3 mV at ff_cold and 122.5 mV at ff_hot.

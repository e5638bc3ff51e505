Drawing the leaves
==================

The clamp, the second combiner, the low-pass, the restorer, the balun and the bias block were drawn after the core, with the
functions of ``layout/devices.py``. The failures below were met on the way to SIGNOFF PASS in each leaf's own
configuration (runs of 2026-12-21).

Clamp
-----

- Metal 2 wider than 3 um needs 0.28 um of spacing (m2.3ab in the KLayout deck, met2.3b in Magic). The two metal 2
  sheets over the row were 0.14 um apart and too close to the gate pad. They are now 0.28 um apart, and the drain
  sheet starts clear of the gate pad.
- The drain sheet first ran on to the p-tap ring, so the clamp's return tapped the substrate. Two nets that both
  tap the substrate are one net to the extraction, which would join the return to vss in the assembled circuit.
  The drain sheet now stops at the n-well, and the ring is a vss port of its own.

Second combiner
---------------

- Magic puts the capacitance of the metal 1 route resistors on their bodies, which the extracted netlist holds as
  floating nets, so sum carries only 7 fF of its own wiring. The 60 fF estimate for the routes from sum to the
  balun and the low-pass moved from ``comb2.sp`` to ``tica.sp``, where the other route estimates are, until the
  top is drawn. Without it the bandwidth at ss_hot rose from 153.4 to 164.4 MHz on the schematics.

Low-pass and restorer
---------------------

- Three stripes of the restorer had a via but no metal 1 over their contacts, which broke the m1.4 enclosure and
  left xfl's drain open in LVS. Metal 1 now covers every contact column.
- Diffusions 0.34 um apart left 0.09 um between their implants, under the 0.38 um of nsdm.1 and psdm.1. One
  implant box now covers each row.
- Where fingers of two widths share a diffusion, the narrower finger's poly ran beside the wider diffusion
  (poly.4). The narrower finger now keeps 0.1 um of the shared stripe.
- The vss via of the integrator's plate sat under the capacitor (capm.8 and via2.4 in Magic). The plate now
  reaches vss through a metal 3 tab beside the capacitor.
- Via pads of 0.5 um next to 0.4 um jogs on ctl left 0.03 um notches (m3.2). The jogs are 0.5 um wide.
- A dummy of the error pair had no via to its vss bus. LVS passed, because shorted dummies are dropped, and the
  open was found only in the extracted netlist. The via is drawn.
- The restorer's bench first read a sink's current through a device probe, which the extracted netlist renumbers.
  A 0 V source in series with input 1's sink now gives it.

Balun
-----

- A p-tap between the pair and the tail was drawn through the pen that turns the row's implant to n, so it came out
  as an n-tap (LU.2 and diff/tap.10). It is drawn with the plain pen.
- The dummies had implants of their own, 0.09 um from the row's (nsdm.1). One implant and one low-vt box now cover
  the row with its dummies.
- The resistors' psdm was 0.355 to 0.375 um from the ring's (psdm.1), and the tap 0.25 um from a dummy's diffusion
  (difftap.3). The resistors sit 0.65 um inside the ring, and the tap 0.40 um from the dummy.
- The tail's metal 1 strap was 0.22 um from a dummy's wide metal 1 (m1.3ab). The tail leaves the strap on metal 2.
- Series units of the loads and the degeneration would have added their heads' resistance (about 4 and 8 %). Each
  is two units in parallel at the schematic's length instead, which LVS adds back to the schematic's width.

Bias block
----------

- The first layout made most of its connections with a maze router in the script, which the layout plan does not
  allow. Every route is now drawn by hand on fixed metal 3 risers and metal 4 tracks, with the same placement.
- The deep n-well of the replica's p-wells sat 0.2 um short of the 4.5 um that Magic asks between a deep n-well and
  another n-well (nwell.7). The pfet bands' n-well now overlaps the pocket's ring and merges with it.
- An n-well sat too near the resistor block's n-well, and two resistor rows too near each other (rpm.2). The gap is
  wider, and the pair is one row.
- The far ends of the fingers of two filter capacitors lay more than 15 um from a tap of their kind (LU.2 and LU.3).
  Each has a second tap strip above its fingers.
- With the dummy resistors left floating, the extracted block had no operating point. They are tied to vss or vdd.
- Short metal 3 drops left notches under 0.3 um between two via pads of one net (m3.2), and a metal 1 bar ran
  0.03 um beside the pocket's ring (m1.2). Short drops are drawn as wide as the pads, and the bar lies over the
  ring's wall.

Whole circuit
-------------

- With the clamp extracted with wire resistance, each clamp of the first layout (100 fingers) brought about 6,000 resistors into every bench of the
  whole circuit, and a bench at tt ran for more than ten times as long. The whole circuit takes the clamp with
  capacitance only, and the clamp's own row judges its current with the drop in its metal.
- Every finger of an extracted leaf is a device instance of its own, and ngspice spends most of a short run setting
  up the kit's models for each instance (about 19 s of a 20 s operating point of the whole circuit at tt). With all
  six leaves extracted the spec check of ``signoff run signoff/tica.toml`` took 1590 s (started at 18:44), against
  820 s with the restorer and the bias block on their schematics (started at 19:52), both on 2026-12-21. The clamp went from 100 fingers to 20 and the bias block's
  mos capacitors to four fingers each.
- With the restorer and the bias block extracted, the circuit faults planted in their schematics (a missing start-up
  device, the keeper copy on the wrong tap, a small integrator) no longer reached the netlists that the rows
  simulate, so none was caught. The whole circuit simulates these two leaves from their schematics until each fault
  is drawn into its layout as well.

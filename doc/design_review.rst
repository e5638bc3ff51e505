Design review
=============

The plan was reviewed before any circuit was designed, and read a second time later. A third reading took the landed first cut, the crossings and the plan of the drawn core (DR14 to DR19), a fourth the plan for supply rejection past the specification (DR20 and DR21), and later readings the plans for ambient light (DR22 to DR24) and for the drawn leaves and the modes (DR25 to DR34, of which DR25 to DR29 are in the table so far). The reviewers worked concrete cases through it by hand and ran no circuit. The figures of the first cut in DR14 and DR15 come from its crossing runs. The table keeps each finding with its failing case, its severity, the fix now in the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Noise at tt. The boosters' noise voltage drives current through the 2 pF cells and rises with frequency. With gm2 near 1.3 mS, plain sinks and an unfiltered nsink the total reached 0.54 to 0.65 uA against 0.4 uA.
     - blocks noise
     - Booster M2 at 7.4 mS at tt and 4.4 mS or more at every corner, as a 64 um lvt device in weak inversion (op_devices bench through ``make probes``, 2026-12-20). Cascoded sinks with res_high_po degeneration. nsink, ncas and pboost filtered by kit RCs at 53 kHz.
     - Noise bench at every corner with contributions by block, per-device contributions of the core through ``make probes``, and a lone res_high_po run against 4kT/R. ``make noise-nsink-short`` (2026-12-20, schematic) raises in_ua from 0.314 to 0.337 uA at tt, 0.306 to 0.321 at ss_hot and 0.312 to 0.347 at ff_cold, so the filter is worth 5 to 11 %.
   * - DR2
     - The booster loops sit inside the drawn core and the replica loop inside the bias block, so no probe could break them in an extracted cell.
     - blocks stability
     - Booster output and M1 gate are separate ports of rgc and core, joined in tica.sp. The bias block brings out loopa/loopb (replica loop) and refa/refb (reference loop).
     - Stability bench at every corner: four booster margins and the replica margin as ``pm_deg``. ``make stability-weak-load`` (2026-12-20, schematic), with the booster load diodes at half width and so a higher booster gain, lowers the booster margins from 112.9 to 103.4 degrees at tt, 108.0 to 97.7 at ss_hot and 120.0 to 111.3 at ff_cold, which shows that the probe sees the booster loop.
   * - DR3
     - Four inputs lit at 60 uA each need 1.1 V of output swing, so a sweep over four lit inputs clips.
     - risks linearity
     - The linear range is 10 to 60 uA of total photocurrent, on one input or shared.
     - Linearity bench at every corner, input 1 alone and four inputs sharing.
   * - DR4
     - A planted clamp fault with its gate on nsink turns the clamp further off and moves no figure.
     - blocks faults
     - The circuit faults are a start-up device left out and vkeep from the wrong tap.
     - ``[[fault]]`` entries of ``signoff/tica.toml``, caught in the release run of 2026-12-20 by spec:startup (ratio 2.5e-8 at ss_cold) and spec:model (1.29 dB at ff_cold against 0.21 dB clean). ``doc/faults.rst`` records the trials.
   * - DR5
     - A planted layout fault that swaps identical R1 segments leaves the netlist unchanged.
     - blocks faults
     - One gate finger of M3a contacted to x of the other pair.
     - ``[[fault]]`` of ``signoff/core.toml`` (``tests/faults/m3_gate_finger.patch``), caught by lvs in the signoff run of 2026-12-20.
   * - DR6
     - M3's output resistance and the low resistor corner take zt to 69.2 dBOhm at ss_cold and ff_cold.
     - blocks zt
     - The gain budget counts the loading. The replica holds node x, so R1 sets the gain without moving the operating point.
     - AC bench at every corner. gm and gds of M3 are printed by the ac_devices bench through ``make probes``.
   * - DR7
     - With the reference current from the constant-gm cell, sum followed its drift: 0.94 V at ss_cold, where a 60 uA pulse takes the balun tail into triode, and 1.3 V hot, where M3 sits at its saturation edge.
     - blocks linearity
     - The replica loop holds half the replica sum at 5/14 of vdd, so sum sits near 0.71 vdd at every corner. The balun pair is nfet_01v8_lvt with a 160 um tail. vkeep hangs from the same divider.
     - Linearity bench prints v(sum) and the balun tail margin at the 60 uA peak at every corner, and the linearity_devices bench through ``make probes`` each M3 margin. The row sum_level holds the rest level of sum at every corner.
   * - DR8
     - ngspice's operating point lands in the zero-current state of the reference just as a stuck ramp does, so a start-up ratio reads 1.0 either way.
     - blocks startup
     - The denominator is an operating point with a ``.nodeset`` on the working state. The bench also prints the reference current and nsink after the ramp.
     - Startup bench at every corner. The start-up fault is not built yet.
   * - DR9
     - A 2 mA pulse swings the input by 0.4 to 0.6 V and kicks the shared nsink through the sink's Cgd, so all four channels move and recover with the bias filter.
     - risks recovery
     - Cascoded sinks keep the input swing off nsink. Bias lines are filtered and decoupled.
     - Overload bench prints the nsink excursion and ``err_mv`` at every corner.
   * - DR10
     - Output polarity. Every row compares magnitudes, so a balun with outp on the wrong drain passes everything while the comparator sees inverted pulses.
     - blocks function
     - outp is the drain of the balun device that sum drives, so light makes outp rise.
     - Func bench takes signed peaks and gives no figure unless v(outp) - v(outn) rises with light.
   * - DR11
     - A 2 mA pulse on one input pulls its booster output to ground. With R2 returned to the shared vboost line, about 9 pC leaves that line, and all four inputs move by about 18 mV as it refills.
     - blocks recovery
     - R2 and vboost are gone. Each booster is loaded by a diode copy of M1 over M2 inside its own channel, whose level follows the booster's rest level at every corner. No bias line carries the overload current.
     - Overload bench at every corner.
   * - DR12
     - The model is checked only up to 60 uA but is used up to the clamp level, where the keeper and the balun limit the output.
     - risks model
     - The model must carry an output limit fitted from block simulations, and its error must be taken at amplitudes between 60 uA and the clamp level too.
     - Command bench ``model`` at every corner: the output limit and its knee are fitted from a static sweep of each input through the signal path, and the model is held to the transistors at 10, 30, 60, 120 and 250 uA (at most 0.47 dB, release run of 2026-12-20). Row ``clamp_threshold`` keeps the clamp level above 250 uA (423 uA or more).
   * - DR13
     - The stability bench probed only the boosters and the replica loop, while the bias block also holds the reference's own loop.
     - risks stability
     - The reference loop is broken at refa/refb and probed. The replica input has no booster, so it adds no loop. The reference loop is a positive-feedback loop whose gain stays below 0 dB, so it has no crossover and no phase margin. Its peak gain is held by an own row instead.
     - Stability bench at every corner, row ``reference_loop`` (peak gain at most -3 dB).
   * - DR14
     - Clamps at rest at ff, 1.62 V, 105 C with low resistors. The clamp's margin was vgs1 less the clamp copy's resistor drop, and both moved the wrong way, so each clamp took 45 uA at rest. The replica had no clamp, so x fell and both M3 went into triode (zt 61.9 dBOhm, linearity 16.3 %).
     - blocks zt, linearity and noise
     - The clamp copy's source sits one follower vsg above the replica input, with the follower a pfet_01v8 like the clamps, so a clamp at rest sits near zero vsg. A clamp at a quarter of the size sits on the replica input. ff_hot is a locked corner.
     - Rows clamp_rest (levels bench) and clamp_share (linearity bench) at every corner. The overload bench at every corner, which prints the input's rise and the clamp's peak current (0.94 V and 1.56 mA at ss_cold, schematic, 2026-12-20).
   * - DR15
     - The replica loop at sf, 1.62 V, -40 C. The cascode copy's current did not follow the sink current, the sink fell into triode and the loop's gain stayed below 0 dB (sum 1.064 V against 1.157 V).
     - blocks the bias
     - The cascode copy is fed by a sink copy on the sink gate and is a sink copy at a sixth of its w/l, so the room under each cascode follows the sink's saturation voltage.
     - Rows sum_level and sink_headroom (levels bench) at every corner. The stability bench at every crossing in ``make crossings``.
   * - DR16
     - xd1, the booster load's copy of M1, has its body on mid. Drawn in the substrate its body would be vss, and LVS would fail on the clean core.
     - blocks LVS
     - xd1 sits in an isolated p-well of its own tied to mid, as each M1 sits in one tied to its input.
     - LVS of the core configuration on the clean layout, then the layout fault.
   * - DR17
     - rwa and rwb of comb1 are metal resistors that Magic extracts only under a resistor marker, so a plain route would merge the nets and lose devices in LVS.
     - blocks LVS
     - The route resistors and every wire-load estimate of the core are gone from rgc.sp and comb1.sp. The estimates for the input routes and the booster-to-gate joins now sit in tica.sp, outside the drawn core.
     - LVS of the core configuration.
   * - DR18
     - Probes of devices and inner nets of the core do not exist in the extracted netlist, so the ac, noise and linearity benches would be voided on the drawn core.
     - blocks zt, bw, noise and linearity
     - The benches that signoff runs probe only the core's ports, the labelled nets xa and xb and the blocks that stay schematic. The device probes moved to benches run by ``make probes`` with ``--schematic``.
     - Every row of the whole circuit on the extracted core in the signoff run.
   * - DR19
     - A res_high_po has a head resistance at each device. R1 split into two series halves would be 1300 ohm instead of 1100 ohm while LVS still matches, so x would drop 0.1 V more than the replica's.
     - blocks the sum level
     - R1 and Rs are drawn from units of the replica's own size, two in series by two in parallel, and comb1.sp is written with the same units.
     - Row x_level (levels bench), x of each pair against the replica's within 1 % at every corner on the extracted core.
   * - DR20
     - A cascode under M3 alone would leave sum on R4's 2.2 kohm instead of the 1.3 kohm that R4 and both M3 gave, so sum's pole falls to about 230 MHz at ss_hot (bandwidth near 136 MHz) and its swing at 60 uA grows from 0.2 to 0.33 V, for which no level of sum fits at 1.62 V.
     - blocks bw and linearity
     - R4 is 1.3 kohm, I3 about 0.45 mA, M3 240/0.35 with Rs of 200 ohm so that x keeps its room, and sum rests at 32/49 of vdd, which leaves M3 and the cascode about 0.48 V at 1.62 V. A 1.0 pF capacitor on M3's source wins back the bandwidth that the cascode's drain takes at sum. The keeper is twice as wide and still engages only past the balun's full swing.
     - Rows bw, linearity, sum_level, clamp_share and model at every corner on the extracted core in the release run. M3 and cascode margins in ``make probes``.
   * - DR21
     - The replica loop's error amplifier reads an unfiltered divider tap of vdd, and the sinks follow it through the 53 kHz nsink filter, so between the low-pass corner and about 600 kHz sum follows vdd whatever the cascode does (about -2 dB at the output near 50 kHz). A sweep that starts at 100 kHz misses the worst of it.
     - blocks psrr
     - The tap is not filtered, because a 1 kHz corner on its 30 kohm needs about 5 nF. Instead the low-pass capacitor's bottom plate sits on 9/14 of vdd through a filter that matches nsink's, so the balun sees the loop's ripple on both inputs. The psrr sweep starts at 10 kHz.
     - Row psrr at every corner, from 10 kHz (release run). The row stays open above 30 MHz, where the inputs' ripple sets it (supply rejection note).
   * - DR22
     - A restorer that senses M1's gate-source voltage reads through 1/gm1, about 200 ohm, so each mV of its offset adds 5 uA of sink current. Mismatch of M1 against its quarter-size replica alone gives 2.5 mV at one sigma, and at 3 sigma a pair's x moves about 60 mV, past M1's 50 mV margin at ss_cold, on a dark die. The levels rows run without mismatch and cannot see it.
     - blocks x_level on a dark die
     - Each pair's restorer compares x with the replica's rx, and without mismatch a dark restorer rests with its sinks off, so its own offset cannot pull a dark x down. Under mismatch it pulls an x that stands above its target, rx plus the designed 3 to 4 mV and its own offset, down to that target and holds it there in the dark; a pulse can push it further (DR23). The levels bench also runs 30 mismatch samples at tt and ss_cold. The restorer only adds sink current, so a pair whose x sits below rx keeps the mismatch of the sinks, R1 and the replica, of which the core's own R1 and sink degeneration give 0.52 % at one sigma. A replica at full scale and two restorers that hold a dark x at rx were tried and recorded (x level under mismatch).
     - Row x_level at every corner, met. Rows x_level_a_mismatch and x_level_b_mismatch, 3 sigma of 30 samples at tt and ss_cold, unmet and out of reach after three recorded attempts, listed in ``signoff/pending``.
   * - DR23
     - During a 2 mA pulse boost falls near 0 V and x rises to vdd, so a restorer's sensed error is near 2 V for about 8 ns. An unclipped integrator settles where its average error is zero, which at 1 MHz is about 75 uA of wrong sink current.
     - blocks recovery and burst
     - The error is clipped at the pair's tail current, and without mismatch a dark restorer rests on its floor, where a pulse's push does not reach the sinks. Under mismatch a pair whose x stands above the restorer's target keeps its sinks on in the dark, and a 2 mA pulse then pushes the restorer, so the output fails the recovery row's 5 mV 30 ns after the peak. The hold is not built. With ambient light a 2 mA pulse moves the output by 12 to 56 mV 30 ns after its flat top (overload_ambient bench, ``make hold-attempts`` of 2026-12-21, schematic). Three attempts at a hold cut that to 8 to 20 mV where they ran, and each broke another row (DC restorer, section Hold).
     - Rows recovery, recovery_hard and burst at every corner, met without mismatch; their benches run no mismatch samples, so no run covers a dark restorer that is on. ``make hold-attempts`` runs the overload_ambient bench on the three attempts. The hold is listed in ``signoff/pending``.
   * - DR24
     - A restorer slower than the low-pass adds a second high-pass whose tail, of opposite sign, stays over the comparator's 15 mV threshold for 50 to 90 us after a 50 uA ambient edge, and on a falling edge x drops 55 to 110 mV past M1's margin.
     - blocks ambient steps
     - The restorer crosses over at 0.9 to 2.2 MHz with 50 uA of ambient, and its floor keeps ctl near the sinks' threshold in the dark, so an ambient edge is taken up within about 1 us. The rx side of its pair is 7 % wider, which sets a lit x where the rise and the fall of an ambient step leave the least error at ss_hot.
     - Row ambient_step at every corner, met, at most 4.53 mV at ss_hot (release run of 2026-12-21, 14:23).
   * - DR25
     - The benches of the whole circuit read devices inside leaves that are to be drawn: the clamp's drain current (overload, linearity, threshold, levels), the balun tail's vdsat (linearity), the replica's sink and cascode vdsat (levels), and the reference's current and a nodeset on nets inside the bias block (startup). A drawn leaf's devices are renumbered, so each such run would be voided at every corner.
     - blocks recovery, linearity, the clamp rows, the levels rows and startup
     - The clamps return through a port of their own (clampret), which the benches read through a 0 V source where the input peaks. The replica's nodes and the reference's start-up nets are ports of the bias block, and the sink and cascode margins come from copies of the replica's devices in the bench, set to the replica's terminal voltages. Device probes of the balun and the bias block moved to the benches of ``make probes``.
     - Every row of ``signoff/tica.toml`` at every corner with the clamp, the second combiner, the low-pass and the balun drawn and extracted (signoff run of 2026-12-21). The restorer and the bias block are drawn but simulated there from their schematics. A run with all six leaves extracted (2026-12-21, started at 18:44) met every row that is met now, so their probes hold as well, but its planted circuit faults in the restorer and the bias block were not caught, because they did not reach the extracted netlists.
   * - DR26
     - Holding the reference's gate lines at their rails in power-down is what the start-up circuit reacts to, and neither supply divider is switched, so about 58 uA would flow at tt against a 1 uA row.
     - blocks the power-down rows of the modes
     - Not built. The modes, which come next, gate the start-up's pull-up with pd, hold kick at vss and put a series switch in each divider.
     - None yet. The power-down rows come with the modes.
   * - DR27
     - pcas returns from power-down on its generator's 4 uA alone, vkeep's copy gives 0.1 uA and the replica loop winds loopb to its rail, so the bias takes microseconds to tens of microseconds to settle, and a fixed count lasts five times longer at 20 MHz than at 100 MHz.
     - blocks the wake row of the modes
     - Not built. The modes, which come next, run those generators at tens of microamps in a fast phase counted on clk and hold the error amplifier at a preset.
     - None yet. The wake rows come with the modes.
   * - DR28
     - Halving R1 for a low gain with x held needs 0.5 mA more through each R1, which a restorer clipped near 20 mV supplies only over microseconds, and halving R4 or the balun's gain moves x or sum out of range.
     - blocks the low-gain rows
     - Not built. The low gain, which comes after the modes, halves R1 together with a switched dc sink at x.
     - None yet. The low-gain rows come with it.
   * - DR29
     - Inside the analog top, the sequencer's transistors would join every row's netlist and its 1,100 um2 would not fit, because the leaves already come close to the budget.
     - risks CI time and area
     - The sequencer will sit beside the analog top in a wrapper. The leaves are drawn, but not yet assembled, and they add up to 50,700 um2 before any route, against 43,000 um2 for the analog IP, the bias block alone 30,633 um2.
     - No area row yet (listed in ``signoff/pending``). The CI time of a clean clone is measured at each landing.
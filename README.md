# Four-input transimpedance combining amplifier

A front end for a lidar receiver in SKY130 on the 1.8 V devices. It sums the photocurrents of four 2 pF avalanche-photodiode cells into one differential voltage at more than 70 dBOhm, without the bandwidth loss of one large cell, and drives the on-chip timing comparator. Each input has a regulated-cascode (RGC) current buffer and its own clamp. Pairs of buffers meet on the load resistor of a first combiner, whose cascoded transconductor feeds a second combiner that joins the pairs, and a resistively loaded balun turns the sum into a differential output. The balun's other input is the sum's own DC level through an RC low-pass, so no reference voltage is needed and every offset ahead of the balun is removed. The low-pass capacitor sits on a copy of the supply ripple that the bias loop puts on the sum, so the balun rejects it. A dc restorer for each pair of inputs takes ambient light off the first combiner's summing node, and each clamp holds a 20 mA pulse within the ratings of the 1.8 V devices. The supply is 1.62 to 1.98 V over -40 to 105 C.

```
 in1 --+-- clamp, restorer a sink
       +-- rgc1 --+
 in2 --+-- clamp, restorer a sink
       +-- rgc2 --+-- comb1a (R1, M3) --+                        +--[ lpf ]--+
                  x <-> restorer a      |                        |           |
 in3 --+-- clamp, restorer b sink       +-- comb2 (R4) -- sum ---+-- balun --+
       +-- rgc3 --+                     |                           |    |
 in4 --+-- clamp, restorer b sink       |                         outp  outn --> comparator
       +-- rgc4 --+-- comb1b (R1, M3) --+
                  x <-> restorer b
 bias: constant-gm reference with start-up, replica loop for the sinks and its rx for the restorers, filtered bias lines
```

`doc/datasheet.rst` is the datasheet: ports, operating conditions, every characteristic with its source and run, the clamp threshold, the bandwidth gained by combining, the channel model, the walk error and the main curves.

The four RGC buffers and the two first combiners form the core (`circuits/core.sp`, which includes `rgc.sp` and `comb1.sp`). It is drawn as one common-centroid block by `layout/core.py`, with the drawing functions of `layout/devices.py` (`make gds` writes `build/gds/core.gds`), passes DRC in the kit's KLayout deck and in Magic's full rules and matches its schematic in LVS, and every row of the whole circuit simulates its extracted netlist. The restorer, the clamp, the second combiner, the low-pass, the balun and the bias block are drawn as leaves in the same way (`layout/restore.py`, `clamp.py`, `comb2.py`, `lpf.py`, `balun.py` and `bias.py`), each with its own configuration in `signoff/` (DRC, LVS and one row on the block alone). The rows of the whole circuit simulate the extracted clamp, second combiner, low-pass and balun too, while the restorer and the bias block are simulated there from their schematics, because their extracted netlists would add about 250 device instances to every run and the circuit faults planted in them would not reach an extracted netlist. The leaves are not yet assembled into one drawn top, and the routes between them are still estimates in `tica.sp`. Every block is a hand-written SPICE subcircuit in `circuits/`, one block a file, with the reason for each size beside the device.

![The drawn core](doc/core.png)

The core measures 105.0 by 80.8 um (8484 um2, `signoff run signoff/core.toml` of 2026-12-21). `doc/layout.rst` describes its floorplan.

Each drawn leaf is judged alone by its own configuration. The figures below come from the `signoff run` of each in the clean-clone CI run of 2026-12-21 started at 20:18 (`doc/layout.rst` describes the leaves):

| Leaf | Configuration | Area (um2) | Own row, worst corner |
|---|---|---|---|
| core | `signoff/core.toml` | 8,484 | core_bw 222.1 MHz at ss_hot, at least 220 |
| restore | `signoff/restore.toml` | 607 | restore_offset 0.89 % at ff_hot, within 0 to 1 % |
| clamp | `signoff/clamp.toml` | 817 | clamp_current 40.5 mA at ss_cold, at least 20 |
| comb2 | `signoff/comb2.toml` | 320 | keeper_rest 0.0003 % at ff_hot, at most 0.2 % |
| lpf | `signoff/lpf.toml` | 4,435 | lpf_corner 26.1 kHz at ss_cold, at most 100 |
| balun | `signoff/balun.toml` | 2,395 | balun_offset -9.8 to +10.5 mV at tt (3 sigma of 30 samples), within 15 |
| bias | `signoff/bias.toml` | 30,633 | bias_startup 1.000 at every corner, within 0.95 to 1.05 |

Their benches are `benches/core_bw.sp`, `restore_offset.sp`, `clamp_current.sp`, `keeper_rest.sp`, `lpf_corner.sp`, `balun_offset.sp` and `bias_startup.sp`. Each drives its block from the bias block's schematic where it needs a bias line, and the balun's bench loads it with the comparator's input stage.

## Ports

| Port | Direction | Description |
|---|---|---|
| in1 to in4 | input | Photodiode anodes. Photocurrent flows into the pin. |
| outp, outn | output | Differential output to the comparator. Light makes outp rise above outn. |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | Ground and substrate |
| clampret | ground | Return of the four input clamps. It is taken to a pad of its own, so that an overload's current (up to 20 mA) stays off vss. |

The linear range is 10 to 60 uA of total photocurrent, on one input or shared by several.

## Results

Worst value at each corner, from `signoff run signoff/tica.toml` (signoff 1.6c) of 2026-12-21 started at 19:52, on the design with the core, the clamps (20 fingers), the second combiner, the low-pass (its resistor at 0.35 um) and the balun drawn and extracted (capacitance only), the restorers and the bias block (its filters mos gates with a mim over each) from their schematics, and the route estimates of `tica.sp`. signoff notes that the restorers and the bias block were simulated from the SPICE netlist. The corners are tt (1.80 V, 27 C), ss_hot (1.62 V, 105 C, resistors and capacitors high), ss_cold (1.62 V, -40 C, low), ff_cold (1.98 V, -40 C, low) and ff_hot (1.62 V, 105 C, low).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| Transimpedance of each input at 10 MHz (dBOhm) | at least 70 | 75.47 | 76.14 | 73.21 | 74.61 | 72.53 | met |
| Bandwidth of each input at -3 dB (MHz) | at least 140 | 176.1 | 145.5 | 179.9 | 208.6 | 163.3 | met |
| Differential output offset, 3 sigma of 30 samples (mV) | within 15 | -8.84 | | | | | met |
| Input-referred noise, 1 MHz to 1 GHz (uA) | at most 0.4 | 0.332 | 0.320 | 0.310 | 0.329 | 0.346 | met |
| Pulse peak from its best-fit line, 10 to 60 uA (%) | at most 5 | 2.78 | 3.50 | 1.54 | 2.24 | 1.20 | met |
| Output error 30 ns after the peak of a 2 mA pulse (mV) | at most 5 | 2.80 | 1.76 | 2.91 | 3.77 | 2.21 | met |
| Power (mW) | at most 15 | 8.51 | | | | | met |
| Combining, 4 x 5 uA over 1 x 20 uA (%) | 95 to 105 | 100.3 | 100.5 | 99.7 | 100.1 | 100.2 | met |
| Phase margin of every loop (deg) | at least 45 | 56.2 | 60.8 | 58.1 | 52.1 | 61.1 | met |
| Reference current after a supply ramp over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | met |
| Model pulse peak against the transistors (dB) | at most 1 | 0.146 | 0.302 | 0.116 | 0.154 | 0.364 | met |
| Noise, stretch (uA) | at most 0.25 | 0.332 | 0.320 | 0.310 | 0.329 | 0.346 | missed, stretch |
| Transimpedance spread, stretch, 3 sigma of 30 samples (dB) | at most 0.6 | 0.162 | | | | | met, stretch |
| Peak return ratio of the reference loop (dB), project row | at most -3 | -4.53 | -4.59 | -4.37 | -4.59 | -4.01 | met |
| Rest current of the four clamps together (uA), project row | at most 5 | 0.0003 | 0.0544 | 0.0001 | 0.0000 | 0.4447 | met |
| Clamp current added by a 60 uA pulse, over 60 uA (%), project row | at most 1 | 0.0007 | 0.1197 | 0.0169 | 0.0041 | 0.0325 | met |
| Rest level of sum against 32/49 of vdd (%), project row | within 2 | +0.71 | -0.07 | -0.93 | +1.50 | +1.44 | met |
| Sink and cascode over their saturation voltage (mV), project row | at least 25 | 65.3 | 58.0 | 75.7 | 67.1 | 47.5 | met |
| Drop of x below vdd against the replica's (%), project row | within 1 | +0.008 | -0.096 | -0.063 | +0.100 | +0.031 | met |
| The same under mismatch, each pair, 3 sigma of 30 samples (%), project row | within 1 | 1.70 | | 1.61 | | | missed, out of reach |
| Clamp threshold (uA), project row | at least 250 | 998 | 737 | 1322 | 1199 | 611 | met |
| Output over a ripple on vdd, 10 kHz to 1 GHz, inputs dark (dB), project row | at most -20 | -1.3 | +0.5 | +11.5 | -2.5 | -0.4 | missed, out of reach |
| Bandwidth with one cell on each input over four cells on input 1, project row | at least 1.1 | 1.170 | 1.210 | 1.268 | 1.145 | 1.240 | met |
| Peak of input 1 during a 20 mA pulse on it (V), project row | at most 1.98 | 1.726 | 1.673 | 1.820 | 1.720 | 1.493 | met |
| That peak over vdd (V), project row | at most 0.3 | -0.074 | +0.053 | +0.200 | -0.260 | -0.127 | met |
| Output error 30 ns after a 20 mA pulse (mV), project row | at most 5 | 2.93 | 1.84 | 3.09 | 3.94 | 2.34 | met |
| Transimpedance with 50 uA of ambient on every input (dBOhm), project row | at least 70 | 75.88 | 76.36 | 73.98 | 75.40 | 72.85 | met |
| Bandwidth with 50 uA of ambient on every input (MHz), project row | at least 140 | 163.0 | 141.9 | 153.8 | 175.7 | 161.9 | met |
| Combining with 50 uA of ambient on every input (%), project row | 95 to 105 | 100.3 | 100.5 | 99.7 | 100.1 | 100.3 | met |
| Output 10 us after each ramp of a 50 uA ambient step on input 1 (mV), project row | at most 5 | 2.31 | 4.34 | 1.38 | 2.96 | 3.19 | met |
| Output 1 us after 20 pulses of 2 mA at 1 MHz on input 1 (mV), project row | at most 15 | 12.65 | 10.80 | 9.46 | 13.32 | 8.35 | met |

The combining row at tt alone (function_tt) gives 100.3 %. The core alone with the clamps and restorers around it (`signoff run signoff/core.toml` of the same day, after the booster source was redrawn) passes DRC and LVS, takes 8,484 um2 and gives at least 222.3 MHz from each input to its pair's output current at ss_hot, against its own limit of 220 MHz, and its layout fault is caught by LVS.

The tica run ended SIGNOFF OPEN: every row that failed is recorded as out of reach and listed in `signoff/pending`. These are the supply rejection row, after four attempts (`doc/notes/supply-rejection.rst`), and x of each pair under mismatch, after three (`doc/notes/x-level-mismatch.rst`). All three planted circuit faults were caught (`doc/faults.rst`). The pending list also holds the restorer's hold, which is not built (`doc/notes/restorer.rst`, three attempts), the noise stretch row, which gates nothing, and the parts of the drawn IP still to come: the assembly of the leaves, their area, the restorer and the bias block extracted in the whole circuit, the repairs of the crossing misses and pcas's margin. Each leaf's own configuration ends SIGNOFF PASS. The crossings of the supply, temperature, process and resistor ranges outside the five corners are in `doc/crossings.rst`. Its last run (2026-12-21, 14:48) was on the design before the leaves were drawn: no run stopped, and 38 runs missed a row, among them the bandwidth at ff, 1.62 V, 105 C with high resistors (138.9 MHz), which are listed there.

## Tools

The project needs `signoff`, the sign-off command of this design flow, together with ngspice 45, Magic, Netgen and KLayout, the SKY130 PDK under `$PDK_ROOT` (sky130A) and Python 3 with NumPy, Matplotlib, pytest and the klayout module. `make` installs the Python packages into `build/venv` on first use, and `.ci/run` draws the core and the leaves with `make gds`, runs `make test` and fails if a tool is missing. Only the last line SIGNOFF PASS of `signoff run` is a sign-off. SIGNOFF OPEN means that everything that fails is on the pending list.

## Use

On a fresh machine with the tools above, from the project's root:

```
make tt      # every bench of the whole circuit at tt, printing its figures
make gds     # draws the core and every leaf into build/gds/LEAF.gds
make test    # the test command: pytest, then signoff run on every configuration in signoff/
```

Every target sets itself up on a fresh clone. The first target that runs Python makes `build/venv` from `requirements.txt`, and the bench targets draw each leaf first when its GDS is missing or older than its script or `layout/devices.py`.

`make BENCH CORNER=ss_hot` runs one bench at one corner. `signoff sim` exits non-zero when a bench misses a row that it feeds, so `make tt` stops at the first such bench (at tt today psrr and levels, whose misses are listed in `signoff/pending`), and `make -k tt` runs every bench regardless. The benches are plain ngspice decks in `benches/`. Each drives the inputs through `benches/photodiode.sp` (2 pF behind 50 ohm) and loads the outputs with `benches/comparator_load.sp`.

| Bench | Figures |
|---|---|
| op | rest levels of the top-level nets and of x in both pairs, the bias lines into the core, headroom of the booster source and M1, branch currents outside the core |
| levels | clamp_rest_ua of the four clamps together (their return), sum_err_pct of sum against 32/49 of vdd, x_err_pct of each pair against the replica (and xa_err_pct, xb_err_pct for the 30 mismatch samples at tt and ss_cold), sink_margin_mv of the replica's sink and cascode |
| ac | zt_db and bw_mhz of each input, zt_spread_db, booster gain and input impedance of input 1 |
| psrr | psrr_db, the worst differential output over a ripple on vdd from 10 kHz to 1 GHz with the inputs dark, its frequency, and its value at 100 kHz, 1, 10 and 100 MHz |
| noise | in_ua of each input, integrated contributions by block (post script `benches/noise.py`), a lone res_high_po against 4kT/R |
| offset | vos_mv from a transient |
| linearity | dev_pct for input 1 alone and for four inputs sharing, v(sum) and balun tail margin at the 60 uA peak, clamp current at rest and clamp_share_pct, the clamp's added current over 60 uA (post script `benches/linearity.py`) |
| overload | err_mv, nsink and sum excursions, the input's rise and the clamp's peak current |
| overload_hard | in_peak_v, the peak of input 1 during a 20 mA pulse on it, in_over_vdd_v, that peak over vdd, and err_mv 30 ns after the pulse |
| power | p_mw from a transient |
| func | signed peaks and combine_pct |
| stability | pm_deg of the four booster loops, the replica loop and the two restorer loops (these with 50 uA of ambient light on every input), peak return ratio of the reference loop (post script `benches/stability.py`) |
| startup | ratio, reference current and nsink after a supply ramp |
| threshold | clamp_ua, the clamp threshold of input 1 from two ladders of pulses |
| one_cell | zt_four_db and bw_four_mhz with one cell on each input, zt_one_db and bw_one_mhz with the four cells in parallel on input 1, combining_bw_ratio of the two bandwidths |
| ac_ambient | the figures of ac with 50 uA of ambient light on every input, and zt of input 1 at 10 MHz from 0 to 100 uA of ambient light on every input (`zt_ambient.txt`, echoed without an equals sign, so that no other level is judged) |
| func_ambient | the figures of func with 50 uA of ambient light on every input and the input 1 pulse 2 us after the first |
| ambient_step | err_mv twice, 10 us after each 2 us ramp of a 50 uA step of ambient light on input 1 (err_rise_mv, err_fall_mv), out_excursion_mv and sum_excursion_mv |
| burst | err_mv 1 us after the last of 20 pulses of 2 mA at 1 MHz on input 1, the shifts of ref and sum at that time, balun_gain from sum less ref at 1 MHz, and ref_part_mv, the output shift that the ref shift alone gives |
| overload_ambient | err_mv 30 ns after the flat top of a 2 mA pulse on input 1 with 50 uA of ambient light on every input, err_100ns_mv, err_300ns_mv and worst_mv, the largest error from 30 ns to 1 us; no row reads it, and `make hold-attempts` runs it |
| model | err_db, the command bench `model/fit.py`: it fits the channel model from runs of the blocks at the corner (`model/decks/`), writes `params.json` and holds the model's pulse peaks to the transistors' (`doc/model.rst`) |

The ac, psrr, noise, linearity, overload, ac_ambient and ambient_step benches also write the waveforms that `make datasheet` plots (`wrdata` files in each run's folder). The burst bench writes its output waveform too (`burst.txt`).

ac_ambient.sp and func_ambient.sp include ac.sp and func.sp and set their own `.param` values after them, since the last `.param` wins. The ac and func benches themselves run dark, and func keeps its pulses 45 ns apart at a 50 ps step (linearity 40 ns), because the distributed capacitance of the low-pass resistor hands part of each pulse to ref over some tens of nanoseconds. func_ambient moves the input 1 pulse to 2 us after the first, because a dc restorer leaves an undershoot for up to about 1 us, and lets the step grow to 500 ps. overload_ambient.sp includes overload.sp in the same way, with 50 uA on every input and the transient run to 1.01 us, which adds err_100ns_mv, err_300ns_mv and worst_mv to its figures.

Every bench above simulates the extracted netlists of the drawn leaves, in which the devices are renumbered. The benches therefore probe only ports and nets of the top, among them xa and xb, the summing nodes of the two pairs, the clamps' return (clampret, through a 0 V source) and the replica's nodes, which are ports of the bias block. The clamps' current is read where the input peaks, because the return also carries the charging current of their junctions, which is nil there. The sink and cascode margins of the levels bench come from copies of the replica's two devices in the bench, set to the replica's terminal voltages. The probes of devices inside the leaves are kept in the benches below, which are listed in `signoff/tica.toml` but feed no row. `signoff run` skips such benches, and `make probes CORNER=tt` runs them on the schematics.

| Bench | Figures |
|---|---|
| op_devices | sink headroom of input 1, currents of M1, M2, the booster source and M3, the margins of M3 and its cascode over their saturation voltage, gm of M1 and M2, the balun tail's level and current, the reference current and the keeper copy's current |
| ac_devices | gm and gds of M3 in both pairs |
| noise_devices | the noise bench with the core's contribution split into M1, booster, sink, R1, M3 and RS |
| linearity_devices | M3 margins of both pairs and the balun tail's margin at the output peak of a 60 uA pulse on input 1 |

`benches/core_bw.sp` is the bench of the core alone. It drives the core through the photodiodes with the clamps and the bias block as in `circuits/tica.sp`, loads ia and ib with the second combiner, and prints bw_mhz of each input from the pair's output current.

The following targets are not part of `make test`.

| Target | Result |
|---|---|
| `make probes CORNER=tt` | the device benches at one corner |
| `make crossings` | the short benches at the 24 crossings of `benches/crossings.toml` (ss and ff at both ends of temperature and supply, sf and fs at both ends of temperature at 1.62 V, each with RC low and high), six runs at once, with every figure in `build/crossings/table.md` and each miss of a row that binds at every corner marked. `CROSSINGS=name,name` runs some corners only. It fails if a run crashes or prints nothing. |
| `make model CORNER=tt` | the channel model fitted at one corner, in `build/model/tt.json` |
| `make datasheet` | the datasheet's plots in `doc/`: the layout, the walk error and the waveforms of the last `signoff run signoff/tica.toml`, whose name `RUN_NAME` writes under each plot of that run |
| `make walk` | `doc/walk_error.png` and `doc/walk_error.rst` from the model and clamp threshold of the last signoff run, named by `RUN_NAME` |
| `make noise-nsink-short` | in_ua at tt, ss_hot and ff_cold with the nsink filter resistor of the bias block shorted, against the clean project |
| `make stability-weak-load` | pm_deg of the four booster loops at tt, ss_hot and ff_cold with the booster load diodes at half width, against the clean project |
| `make noise-attempts` | the three attempts on the noise stretch (`doc/notes/noise-stretch.rst`), each against the clean project: in_ua, zt_db and bw_mhz at every corner, p_mw at tt and the noise contributions by block at tt and ff_hot |
| `make psrr-paths` | psrr_db, its frequency and the first input's ripple at every corner with the ripple on one group of supply branches at a time, each with the cells as drawn and at 0.02 pF, against the clean project (Supply rejection, section Paths) |
| `make hold-attempts` | the three attempts at the restorer's hold (`doc/notes/restorer.rst`, section Hold), each against the clean project at every corner: overload_ambient, ambient_step, linearity, threshold and ac_ambient |

The last five apply patches from `benches/variants/` to a copy of the work tree under `build/variants/`. Both runs of each use the schematics, because the copy holds no layout, except the run of `make psrr-paths` with `--extracted`, whose patch leaves the drawn leaves alone and which copies their GDS in.

`tools/netlist_check.py`, run by pytest, holds every block in `circuits/` to kit devices only: no ideal source, controlled source, switch or resistor, every MOS with its junction areas, and every plain capacitor marked as a wire-load estimate. The same tests check that the corners reach both ends of the supply and temperature ranges, because kind models in signoff does not check either.

## Documents

`doc/datasheet.rst` is the datasheet and `doc/model.rst` describes the channel model and its fit. `doc/faults.rst` lists the planted faults with their trials. `doc/design_review.rst` holds the review findings with the test or run that covers each. `doc/notes/` keeps one short note for each design failure met so far, with its cause and fix. `doc/layout.rst` describes the drawn core, `doc/crossings.rst` records the crossing runs and `doc/mismatch.rst` the attempts on the transimpedance spread. `doc/bench-time.rst` gives the CPU time of each bench, which `tools/bench_time.sh` measures.

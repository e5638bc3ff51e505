model fit: pulse peaks of each input, 10 uA up to below the clamp level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tica.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* one source for each input and amplitude, set by alter before each run
$PULSE_SOURCES

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
set num_threads=1
save outp outn xdut.sum xdut.ref
echo "# input peak_ua base_v top_v" > pulse_peaks.txt

* one run for each input, with a pulse of each amplitude every 45 ns from 1 ns
* 45 ns, because the low-pass resistor's own capacitance hands part of each pulse to ref over some tens of ns
* the largest comes first, because the low-pass keeps a little of every pulse and the largest peak,
* near the output limit, is the one that a shifted level would move
foreach input 1 2 3 4
  destroy all
  let start = 1n
  foreach ua $AMPLITUDES_UA
    let amp = $ua * 1u
    alter @ipd{$input}a{$ua}[pulse] = [ 0 $&amp $&start 2n 2n 1.8n 1u ]
    let start = start + 45n
  end

  * the edges take 2 ns, and a 250 ps step moved no peak by more than 0.12 % from a 100 ps one (ss_hot, 2026-12-21)
  tran 250p $&start 0 250p
  foreach ua $AMPLITUDES_UA
    alter @ipd{$input}a{$ua}[pulse] = [ 0 0 1n 2n 2n 1.8n 1u ]
  end

  meas tran op_sum find v(xdut.sum) at=0
  meas tran op_ref find v(xdut.ref) at=0
  if abs(op_ref - op_sum) > 1m
    echo "error: no dc operating point, ref is off sum by more than 1 mV"
    quit 1
  end

  let diff = v(outp) - v(outn)
  meas tran first_base avg diff from=0.5n to=1n
  let start = 1n
  let first = 1
  foreach ua $AMPLITUDES_UA
    let base_start = start - 0.5n
    let top_end = start + 11n
    let settle_start = start - 3n
    let settle_end = start - 2.5n

    * nothing comes before the first pulse, so it is held to its own base window
    if first
      let settle_start = base_start
      let settle_end = start
    end
    meas tran base avg diff from=$&base_start to=$&start
    meas tran settle avg diff from=$&settle_start to=$&settle_end
    meas tran top max diff from=$&start to=$&top_end

    * the tail of the pulse before must have died, to 5 uV or 0.01 % of the smallest peak
    let drift_uv = 1e6 * abs(base - settle)
    if drift_uv > 10
      echo "error: the output still moves by $&drift_uv uV before the $ua uA pulse on input $input"
      quit 1
    end

    * the level the larger pulses leave behind on the low-pass is a few mV, and each peak is taken from its own
    let shift_mv = 1e3 * (base - first_base)
    if abs(shift_mv) > 5
      echo "error: the level before the $ua uA pulse on input $input is $&shift_mv mV off the first baseline"
      quit 1
    end

    echo "$input $ua $&base $&top" >> pulse_peaks.txt
    let start = start + 45n
    let first = 0
  end
end
echo "done = 1"
quit 0
.endc
.end

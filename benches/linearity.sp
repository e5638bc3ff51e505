combiner linearity: 10 to 60 uA pulses on input 1 and shared by all four
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* photodiodes
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* one pulse every 40 ns from 20 ns, the schedule of the loop below
* 40 ns, because the low-pass resistor's own capacitance hands part of each pulse to ref over some tens of ns
* input 1 alone
ipd1s10 cat j1 PULSE(0 10u 20n 2n 2n 1.8n 1u)
ipd1s20 cat j1 PULSE(0 20u 60n 2n 2n 1.8n 1u)
ipd1s30 cat j1 PULSE(0 30u 100n 2n 2n 1.8n 1u)
ipd1s40 cat j1 PULSE(0 40u 140n 2n 2n 1.8n 1u)
ipd1s50 cat j1 PULSE(0 50u 180n 2n 2n 1.8n 1u)
ipd1s60 cat j1 PULSE(0 60u 220n 2n 2n 1.8n 1u)

* the same totals shared equally by all four inputs
ipd1a10 cat j1 PULSE(0 2.5u 260n 2n 2n 1.8n 1u)
ipd2a10 cat j2 PULSE(0 2.5u 260n 2n 2n 1.8n 1u)
ipd3a10 cat j3 PULSE(0 2.5u 260n 2n 2n 1.8n 1u)
ipd4a10 cat j4 PULSE(0 2.5u 260n 2n 2n 1.8n 1u)
ipd1a20 cat j1 PULSE(0 5u 300n 2n 2n 1.8n 1u)
ipd2a20 cat j2 PULSE(0 5u 300n 2n 2n 1.8n 1u)
ipd3a20 cat j3 PULSE(0 5u 300n 2n 2n 1.8n 1u)
ipd4a20 cat j4 PULSE(0 5u 300n 2n 2n 1.8n 1u)
ipd1a30 cat j1 PULSE(0 7.5u 340n 2n 2n 1.8n 1u)
ipd2a30 cat j2 PULSE(0 7.5u 340n 2n 2n 1.8n 1u)
ipd3a30 cat j3 PULSE(0 7.5u 340n 2n 2n 1.8n 1u)
ipd4a30 cat j4 PULSE(0 7.5u 340n 2n 2n 1.8n 1u)
ipd1a40 cat j1 PULSE(0 10u 380n 2n 2n 1.8n 1u)
ipd2a40 cat j2 PULSE(0 10u 380n 2n 2n 1.8n 1u)
ipd3a40 cat j3 PULSE(0 10u 380n 2n 2n 1.8n 1u)
ipd4a40 cat j4 PULSE(0 10u 380n 2n 2n 1.8n 1u)
ipd1a50 cat j1 PULSE(0 12.5u 420n 2n 2n 1.8n 1u)
ipd2a50 cat j2 PULSE(0 12.5u 420n 2n 2n 1.8n 1u)
ipd3a50 cat j3 PULSE(0 12.5u 420n 2n 2n 1.8n 1u)
ipd4a50 cat j4 PULSE(0 12.5u 420n 2n 2n 1.8n 1u)
ipd1a60 cat j1 PULSE(0 15u 460n 2n 2n 1.8n 1u)
ipd2a60 cat j2 PULSE(0 15u 460n 2n 2n 1.8n 1u)
ipd3a60 cat j3 PULSE(0 15u 460n 2n 2n 1.8n 1u)
ipd4a60 cat j4 PULSE(0 15u 460n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 clampret tica
vclampret clampret 0 0
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref) v(in1) i(vclampret)

* the edges take 2 ns, and a 100 ps step moved no peak by more than 0.04 % from a 50 ps one (ss_hot, 2026-12-21)
tran 100p 500n 0 100p

* operating point
* a failed op falls back to a short transient that leaves the 8 us low-pass unsettled
meas tran op_sum find v(xdut.sum) at=0
meas tran op_ref find v(xdut.ref) at=0
if abs(op_ref - op_sum) > 1m
  echo "error: no dc operating point, ref is off sum by more than 1 mV"
  quit 1
end

* peaks file
* each row holds the level before the pulse and the extremes after it, and the post script takes the signed peak
echo "# case total_ua base_v top_v bottom_v" > linearity_peaks.txt
let diff = v(outp) - v(outn)
let points = length(time)
let gap = 40n
let pulse_start = 20n
meas tran first_base avg diff from=18n to=20n
let single = 1

foreach case single shared
  foreach ua 10 20 30 40 50 60
    let base_start = pulse_start - 2n
    let settle_start = pulse_start - 6n
    let settle_end = pulse_start - 4n
    let pulse_end = pulse_start + gap - 2n
    meas tran base avg diff from=$&base_start to=$&pulse_start
    meas tran settle avg diff from=$&settle_start to=$&settle_end
    meas tran top max diff from=$&pulse_start to=$&pulse_end
    meas tran bottom min diff from=$&pulse_start to=$&pulse_end

    * the tail of the pulse before must have died, to 10 uV or 0.02 % of the smallest peak
    let drift_uv = 1e6 * abs(base - settle)
    if drift_uv > 10
      echo "error: the output still moves by $&drift_uv uV before the $case $ua uA pulse"
      quit 1
    end

    * the low-pass keeps about 0.1 % of each peak for microseconds, so the level before a pulse
    * sinks below the first baseline by up to 2 mV, and every peak is taken from its own
    let shift_mv = 1e3 * (base - first_base)
    if abs(shift_mv) > 5
      echo "error: the level before the $case $ua uA pulse is $&shift_mv mV off the first baseline"
      quit 1
    end

    echo "$case $ua $&base $&top $&bottom" >> linearity_peaks.txt

    * waveform of each single pulse, moved to start at 20 ns as in the datasheet's plot
    if single
      let first = floor(mean(time lt base_start) * points + 0.5)
      let last = floor(mean(time le pulse_end) * points + 0.5) - 1
      let pulse_time = time[first, last] - pulse_start + 20n
      let pulse_diff = diff[first, last]
      setscale pulse_diff pulse_time
      wrdata pulse_{$ua}ua.txt pulse_diff
    end

    let pulse_start = pulse_start + gap
  end
  let single = 0
end

* output peak of the 60 uA pulse on input 1
let single_60 = 220n
let single_60_end = single_60 + gap - 2n
let single_60_base = single_60 - 2n
meas tran peak_at max_at diff from=$&single_60 to=$&single_60_end
meas tran sum_v find v(xdut.sum) at=peak_at

* peak time as in a run of the pulse alone, which starts it at 20 ns
let peak_time = peak_at - single_60 + 20n

* clamp current, and its share of the 60 uA pulse
let clamp_current = abs(i(vclampret))
meas tran clamp_rest avg clamp_current from=$&single_60_base to=$&single_60

* the return also carries the charging current of the clamps' junctions, which is nil where the input peaks, and
* the clamp conducts most there
meas tran in_peak_at max_at v(in1) from=$&single_60 to=$&single_60_end
meas tran clamp_peak find clamp_current at=in_peak_at
let clamp_rest_ua = 1e6 * clamp_rest
let clamp_peak_ua = 1e6 * clamp_peak
let clamp_share_pct = 100 * (clamp_peak - clamp_rest) / 60u
print peak_time sum_v clamp_peak_ua clamp_rest_ua clamp_share_pct
.endc
.end

combiner clamp threshold: pulse peak on input 1 at which the clamp takes a tenth of it
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* amplitudes and delays are set by alter before each run
ipd1p1 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p2 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p3 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p4 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p5 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p6 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p7 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd1p8 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 clampret tica
vclampret clampret 0 0
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save i(vclampret) v(in1)
set keep = $curplot

* pulses 20 ns apart, since at ss_hot the input is back within 0.1 mV of rest only about 16 ns after the start of a 3 mA pulse
let gap = 20n

* two ladders of eight pulses in one run each, the first from 100 uA to 3 mA, which must bracket the
* threshold, and the second inside the step of the first that crosses it
let amps = vector(8)
let shares = vector(8)
let k = 0
while k < 8
  let amps[k] = 100u * 30^(k / 7)
  let k = k + 1
end

foreach ladder 1 2
  foreach n 1 2 3 4 5 6 7 8
    let k = $n - 1
    let amp = {$keep}.amps[k]
    let start = 1n + k * {$keep}.gap
    alter @ipd1p{$n}[pulse] = [ 0 $&amp $&start 2n 2n 1.8n 1u ]
  end

  * the edges take 2 ns, and a 100 ps step moves the threshold by less than 0.01 % from a 50 ps one
  tran 100p 161n 0 100p

  let clamp_current = abs(i(vclampret))
  meas tran in_first avg v(in1) from=0.5n to=1n
  foreach n 1 2 3 4 5 6 7 8
    let k = $n - 1
    let start = 1n + k * {$keep}.gap
    let base_start = start - 0.5n
    let peak_end = start + 11n

    * the return carries the other three clamps and the charging current of every clamp's junctions, so the clamp
    * is read where the input peaks, where that charging current is nil, less the rest before the pulse
    meas tran in_peak_at max_at v(in1) from=$&start to=$&peak_end
    meas tran clamp_peak find clamp_current at=in_peak_at
    meas tran clamp_base avg clamp_current from=$&base_start to=$&start

    * the input must be back at rest, to 0.1 mV against the several hundred millivolts that it rises by
    meas tran in_base avg v(in1) from=$&base_start to=$&start
    let in_shift_uv = 1e6 * (in_base - in_first)
    if abs(in_shift_uv) > 100
      echo "error: input 1 is $&in_shift_uv uV off its rest level before pulse $n of ladder $ladder"
      quit 1
    end

    let share = (clamp_peak - clamp_base) / {$keep}.amps[k]
    let pulse_ua = 1e6 * {$keep}.amps[k]
    echo "clamp at $&pulse_ua uA: $&share of the pulse"
    let {$keep}.shares[k] = share
  end
  setplot $keep

  * the step of the first ladder that crosses a tenth, divided in nine
  if $ladder eq 1
    if shares[0] ge 0.1 or shares[7] lt 0.1
      echo "error: the clamp threshold is not between 100 uA and 3 mA"
      quit 1
    end
    let cross = 7
    foreach n 6 5 4 3 2 1
      if shares[$n] ge 0.1
        let cross = $n
      end
    end
    let low = amps[cross - 1]
    let share_low = shares[cross - 1]
    let high = amps[cross]
    let share_high = shares[cross]
    let k = 0
    while k < 8
      let amps[k] = low * (high / low)^((k + 1) / 9)
      let k = k + 1
    end
  end
end

* the two pulses on either side of a tenth, interpolated on log scales
foreach n 0 1 2 3 4 5 6 7
  if shares[$n] lt 0.1
    let low = amps[$n]
    let share_low = shares[$n]
  end
end
foreach n 7 6 5 4 3 2 1 0
  if shares[$n] ge 0.1
    let high = amps[$n]
    let share_high = shares[$n]
  end
end
if low ge high
  echo "error: the clamp's share does not rise with the pulse"
  quit 1
end
let clamp_ua = 1e6 * low * (high / low)^(ln(0.1 / share_low) / ln(share_high / share_low))
print clamp_ua
.endc
.end

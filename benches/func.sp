* combiner function: four pulses at once against one pulse of their sum
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

* dark inputs, the input 1 pulse 45 ns after the first, and a 50 ps step
* 45 ns, because the low-pass resistor's own capacitance hands the charge of a pulse to ref over some tens of ns
* func_ambient.sp includes this deck and sets its own values after it, since the last .param wins
.param ambient=0 second=65n max_step=50p

* the same in whole nanoseconds and picoseconds for the control block
.csparam step_ps={max_step/1p} stop_ns={second/1n+25} second_ns={second/1n} top_ns={second/1n+23}
.csparam settle_from_ns={second/1n-6} settle_to_ns={second/1n-4} base_from_ns={second/1n-2}

vdd vdd 0 {vdd}
vcat cat 0 3

* photodiodes
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* ambient light
iamb1 cat j1 dc {ambient}
iamb2 cat j2 dc {ambient}
iamb3 cat j3 dc {ambient}
iamb4 cat j4 dc {ambient}

* 5 uA on every input at 20 ns, then 20 uA on input 1 alone, one pulse each
ipd1a cat j1 PULSE(0 5u 20n 2n 2n 1.8n 1u 1)
ipd2 cat j2 PULSE(0 5u 20n 2n 2n 1.8n 1u 1)
ipd3 cat j3 PULSE(0 5u 20n 2n 2n 1.8n 1u 1)
ipd4 cat j4 PULSE(0 5u 20n 2n 2n 1.8n 1u 1)
ipd1b cat j1 PULSE(0 20u {second} 2n 2n 1.8n 1u 1)

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref)

* times reach tran and meas written as 45n, not 4.5e-08, which meas reads a rounding error lower
* at a window edge on a time point that decides whether the next point is in
set stop = "{$&stop_ns}n"
set max_step = "{$&step_ps}p"
set second = "{$&second_ns}n"
set top = "{$&top_ns}n"
set settle_from = "{$&settle_from_ns}n"
set settle_to = "{$&settle_to_ns}n"
set base_from = "{$&base_from_ns}n"

* the edges take 2 ns, so a 50 ps step holds each peak to 0.01 %
tran 50p $stop 0 $max_step

* a run that stops early leaves the later windows empty
let run_end = time[length(time) - 1]
if run_end < stop_ns * 0.999e-9
  echo "error: the transient stopped at $&run_end s"
  quit 1
end

* operating point
* a failed op falls back to a short transient that leaves the 8 us low-pass unsettled
meas tran op_sum find v(xdut.sum) at=0
meas tran op_ref find v(xdut.ref) at=0
if abs(op_ref - op_sum) > 1m
  echo "error: no dc operating point, ref is off sum by more than 1 mV"
  quit 1
end

* excursions from the level before each pulse
let diff = v(outp) - v(outn)
meas tran base_a avg diff from=18n to=20n
meas tran top_a max diff from=20n to=43n
meas tran bottom_a min diff from=20n to=43n
meas tran settle_b avg diff from=$settle_from to=$settle_to
meas tran base_b avg diff from=$base_from to=$second
meas tran top_b max diff from=$second to=$top
meas tran bottom_b min diff from=$second to=$top

* the tail of the first pulse must have died, to 10 uV or 0.01 % of either peak
let drift_uv = 1e6 * abs(base_b - settle_b)
if drift_uv > 10
  echo "error: the output still moves by $&drift_uv uV before the input 1 pulse"
  quit 1
end

* the low-pass keeps about 0.05 % of the first peak for microseconds, so the second is taken from its own level
let shift_mv = 1e3 * (base_b - base_a)
if abs(shift_mv) > 5
  echo "error: the level before the input 1 pulse is $&shift_mv mV off the first baseline"
  quit 1
end

let rise_a = top_a - base_a
let rise_b = top_b - base_b
let fall_a = base_a - bottom_a
let fall_b = base_b - bottom_b

* light must make the output rise
* a rise under 1 mV is taken as no response, because the ratio of two such peaks is noise
if rise_a <= fall_a or rise_a < 1m
  echo "error: the four-input pulse does not make the output rise by 1 mV or more"
  quit 1
end
if rise_b <= fall_b or rise_b < 1m
  echo "error: the input 1 pulse does not make the output rise by 1 mV or more"
  quit 1
end

let peak_a_mv = 1000 * rise_a
let peak_b_mv = 1000 * rise_b
let combine_pct = 100 * rise_a / rise_b
print peak_a_mv peak_b_mv combine_pct
.endc
.end

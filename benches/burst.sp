combiner recovery from a burst of 20 overload pulses on input 1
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

* 2 mA pulses at 1 MHz from 200 ns, the last flat top centred on 19.2029 us
ipd1 cat j1 dc 0 ac 1 PULSE(0 2m 200n 2n 2n 1.8n 1u 20)

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref)

* balun gain from sum less ref, at 1 MHz, far above the low-pass
ac lin 1 1meg 1meg
let gain = real((v(outp) - v(outn)) / (v(xdut.sum) - v(xdut.ref)))
set acplot = $curplot

* the pulse sources set breakpoints at every edge, and the step may grow to 20 ns between pulses
* err_mv then comes within 0.6 % of a run at a 500 ps step, at a tenth of its cost
tran 50p 20.3u 0 20n

* a run that stops early leaves the later windows empty
let run_end = time[length(time) - 1]
if run_end < 20.29u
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

* levels before the burst
* ref and sum move from their operating point, since meas keeps seven digits, a microvolt at their level
let diff = v(outp) - v(outn)
let ref_move = v(xdut.ref) - v(xdut.ref)[0]
let sum_move = v(xdut.sum) - v(xdut.sum)[0]
meas tran base avg diff from=100n to=200n

* the first pulse must make the output rise by 1 mV or more, to keep a dead output from passing
meas tran top max diff from=200n to=300n
meas tran bottom min diff from=200n to=300n
let rise = top - base
if rise <= base - bottom or rise < 1m
  echo "error: the first pulse does not make the output rise by 1 mV or more"
  quit 1
end

* shifts 1 us after the last flat top
meas tran out_end find diff at=20.2029u
meas tran ref_end find ref_move at=20.2029u
meas tran sum_end find sum_move at=20.2029u
let out_shift_mv = 1000 * (out_end - base)
let ref_shift_mv = 1000 * ref_end
let sum_shift_mv = 1000 * sum_end
let err_mv = abs(out_shift_mv)

* the balun output is its gain times sum less ref, so this much of the shift comes from ref alone
let balun_gain = {$acplot}.gain
let ref_part_mv = -1 * balun_gain * ref_shift_mv

print err_mv out_shift_mv ref_shift_mv sum_shift_mv balun_gain ref_part_mv

* differential output
wrdata burst.txt diff
.endc
.end

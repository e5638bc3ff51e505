combiner settling after a 50 uA step of ambient light on input 1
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

* 50 uA on input 1 from the dark operating point, ramped over 2 us at 1 us and at 23 us
ipd1 cat j1 PWL(0 0 1u 0 3u 50u 23u 50u 25u 0)

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref)

* the ramps are slow against every loop, so a 10 ns step is enough
tran 10n 35.5u 0 10n

* a run that stops early leaves the later windows empty
let run_end = time[length(time) - 1]
if run_end < 35.4u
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

* levels before the step
let diff = v(outp) - v(outn)
meas tran base avg diff from=0.5u to=1u
meas tran sum_base avg v(xdut.sum) from=0.5u to=1u

* light must make the output rise while input 1 ramps up
meas tran top max diff from=1u to=3u
meas tran bottom min diff from=1u to=3u
let rise = top - base
if rise <= base - bottom or rise < 1m
  echo "error: the rising ramp does not make the output rise by 1 mV or more"
  quit 1
end

* output error 10 us after the end of each ramp
meas tran after_rise find diff at=13u
meas tran after_fall find diff at=35u
let err_rise_mv = 1000 * abs(after_rise - base)
let err_fall_mv = 1000 * abs(after_fall - base)

* largest excursions
let out_shift = abs(diff - base)
let sum_shift = abs(v(xdut.sum) - sum_base)
meas tran out_worst max out_shift from=0 to=35.5u
meas tran sum_worst max sum_shift from=0 to=35.5u
let out_excursion_mv = 1000 * out_worst
let sum_excursion_mv = 1000 * sum_worst

* err_mv once for each ramp, both judged
print err_rise_mv err_fall_mv out_excursion_mv sum_excursion_mv
let err_mv = err_rise_mv
print err_mv
let err_mv = err_fall_mv
print err_mv

* differential output
wrdata ambient_step.txt diff
.endc
.end

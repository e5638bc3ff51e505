* combiner overload recovery: 2 mA pulse on input 1
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

* dark inputs and a window to 150 ns
* overload_ambient.sp includes this deck and sets its own values after it, since the last .param wins
.param ambient=0 stop=150n
.csparam stop_ns={stop/1n}

vdd vdd 0 {vdd}
vcat cat 0 3

* photodiodes
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* flat top centred on 22.9 ns
ipd1 cat j1 PULSE(0 2m 20n 2n 2n 1.8n 1u)

* ambient light
iamb1 cat j1 dc {ambient}
iamb2 cat j2 dc {ambient}
iamb3 cat j3 dc {ambient}
iamb4 cat j4 dc {ambient}

xdut in1 in2 in3 in4 outp outn vdd 0 clampret tica
vclampret clampret 0 0
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref) v(xdut.nsink) v(in1)
save i(vclampret)

* the edges take 2 ns, and the recovery after them is slow, so a 50 ps step is enough
set stop = "{$&stop_ns}n"
tran 50p $stop 0 50p

* operating point
* a failed op falls back to a short transient that leaves the 8 us low-pass unsettled
meas tran op_sum find v(xdut.sum) at=0
meas tran op_ref find v(xdut.ref) at=0
if abs(op_ref - op_sum) > 1m
  echo "error: no dc operating point, ref is off sum by more than 1 mV"
  quit 1
end

* levels before the pulse
let diff = v(outp) - v(outn)
meas tran base avg diff from=18n to=20n
meas tran nsink_base avg v(xdut.nsink) from=18n to=20n
meas tran sum_base avg v(xdut.sum) from=18n to=20n
meas tran in_base avg v(in1) from=18n to=20n

* response to the pulse
* the output must rise by 1 mV or more, to keep a dead output from passing the recovery test
meas tran top max diff from=20n to=150n
meas tran bottom min diff from=20n to=150n
let rise = top - base
if rise <= base - bottom or rise < 1m
  echo "error: the overload pulse does not make the output rise by 1 mV or more"
  quit 1
end
let peak_mv = 1000 * rise

* output error after the flat top
meas tran at20 find diff at=42.9n
meas tran at30 find diff at=52.9n
meas tran at40 find diff at=62.9n
meas tran at60 find diff at=82.9n
let err_20ns_mv = 1000 * abs(at20 - base)
let err_mv = 1000 * abs(at30 - base)
let err_40ns_mv = 1000 * abs(at40 - base)
let err_60ns_mv = 1000 * abs(at60 - base)

* a restorer that pumps during the overload moves the output for hundreds of nanoseconds after it, so a run to
* 1 us also reads the error up to the source's second pulse at 1.02 us
if stop_ns > 1000
  meas tran at100 find diff at=122.9n
  meas tran at300 find diff at=322.9n
  let err_100ns_mv = 1000 * abs(at100 - base)
  let err_300ns_mv = 1000 * abs(at300 - base)
  let shift = abs(diff - base)
  meas tran late_worst max shift from=52.9n to=1u
  let worst_mv = 1000 * late_worst
  print err_100ns_mv err_300ns_mv worst_mv
end

* largest excursions of the inner nets
let nsink_shift = abs(v(xdut.nsink) - nsink_base)
let sum_shift = abs(v(xdut.sum) - sum_base)
meas tran nsink_worst max nsink_shift from=0 to=150n
meas tran sum_worst max sum_shift from=0 to=150n
let nsink_excursion_mv = 1000 * nsink_worst
let sum_excursion_mv = 1000 * sum_worst

* the input's rise and the clamp that stops it
let clamp_current = abs(i(vclampret))
meas tran in_top max v(in1) from=20n to=150n
meas tran in_top_at max_at v(in1) from=20n to=150n
meas tran clamp_top find clamp_current at=in_top_at
let in_rise_mv = 1000 * (in_top - in_base)
let clamp_peak_ma = 1000 * clamp_top

print err_mv err_20ns_mv err_40ns_mv err_60ns_mv peak_mv nsink_excursion_mv sum_excursion_mv in_rise_mv clamp_peak_ma

* differential output
wrdata overload.txt diff
.endc
.end

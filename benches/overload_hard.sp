combiner hard overload: 20 mA pulse on input 1, input peak and output recovery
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

* flat top centred on 22.9 ns
ipd1 cat j1 PULSE(0 20m 20n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref) v(in1) v(vdd)

tran 50p 150n 0 50p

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

* the output must rise by 1 mV or more, to keep a dead output from passing the recovery test
meas tran top max diff from=20n to=150n
meas tran bottom min diff from=20n to=150n
let rise = top - base
if rise <= base - bottom or rise < 1m
  echo "error: the overload pulse does not make the output rise by 1 mV or more"
  quit 1
end

* input peak, against the gate limit of m2 and the p-well of m1 under vdd
meas tran in_peak_v max v(in1) from=20n to=150n
meas tran vdd_at_peak find v(vdd) at=22.9n
let in_over_vdd_v = in_peak_v - vdd_at_peak

* output error 30 ns after the flat top
meas tran at30 find diff at=52.9n
let err_mv = 1000 * abs(at30 - base)

print in_peak_v in_over_vdd_v err_mv

* differential output and input
wrdata overload_hard.txt diff v(in1)
.endc
.end

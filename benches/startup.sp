* startup: reference current after a supply ramp from 0 V over its operating point
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

* the operating point takes the dc value, the transient starts from the ramp's 0 V
* the bias filters take about 20 us to settle after the ramp
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vcat cat 0 3
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode
xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

* working state of the reference, so that the operating point cannot land on zero current
.nodeset v(xdut.ngate)=0.77 v(xdut.cgm)=1.0 v(xdut.rsrc)=0.1

.control
op
let vref_op = v(xdut.rsrc)
let nsink_op = v(xdut.nsink)
tran 10n 30u
meas tran vref_ramp avg v(xdut.rsrc) from=29u to=30u
meas tran nsink_ramp avg v(xdut.nsink) from=29u to=30u
let ratio = vref_ramp / op1.vref_op
let nsink_op_v = op1.nsink_op
let nsink_ramp_v = nsink_ramp
print ratio nsink_op_v nsink_ramp_v
.endc
.end

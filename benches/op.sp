* operating point: rest levels, headroom and branch currents outside the core
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode
xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
  quit 1
end

* rest levels
let in_v = v(in1)
let boost_v = v(xdut.boost1)
let x_v = v(xdut.xa)
let xb_v = v(xdut.xb)
let sum_v = v(xdut.sum)
let out_v = v(outp)
print in_v boost_v x_v xb_v sum_v out_v

* bias lines into the core
let nsink_v = v(xdut.nsink)
let ncas_v = v(xdut.ncas)
let pboost_v = v(xdut.pboost)
let pcas_v = v(xdut.pcas)
print nsink_v ncas_v pboost_v pcas_v

* the other filtered lines of the bias block
let ntail_v = v(xdut.ntail)
let vkeep_v = v(xdut.vkeep)
let vclamp_v = v(xdut.vclamp)
let lpfb_v = v(xdut.lpfb)
let loop_v = v(xdut.loop)
print ntail_v vkeep_v vclamp_v lpfb_v loop_v

* headroom
let pboost_vsd = v(vdd) - v(xdut.boost1)
let m1_vds = v(xdut.xa) - v(in1)
print pboost_vsd m1_vds

* supply current
let supply_ma = -1e3 * i(vdd)
print supply_ma
.endc
.end

* restorer offset: x minus rx of each pair, with the loop closed through the core and 50 uA of ambient on every input
.include ../circuits/core.sp
.include ../circuits/bias.sp
.include ../circuits/clamp.sp
.include ../circuits/comb2.sp
.include photodiode.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* ambient light on every input
ipd1 cat j1 dc 50u
ipd2 cat j2 dc 50u
ipd3 cat j3 dc 50u
ipd4 cat j4 dc 50u
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* core, each booster output joined to its m1 gate
xcore in1 in2 in3 in4 boost1 boost2 boost3 boost4 boost1 boost2 boost3 boost4 ia ib xa xb nsink ncas pboost pcas vdd 0 core

* clamps, bias with both loops closed, restorers with each loop closed from ctl to gate
xclamp1 in1 vclamp 0 0 clamp
xclamp2 in2 vclamp 0 0 clamp
xclamp3 in3 vclamp 0 0 clamp
xclamp4 in4 vclamp 0 0 clamp
xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias
xrestorea xa rx in1s in2 ctla ctla vdd 0 restore
vsink in1 in1s 0 ; current of input 1's sink
xrestoreb xb rx in3 in4 ctlb ctlb vdd 0 restore
xcomb2 ia ib sum vkeep vdd 0 comb2

.control
op

* a transient fallback of a failed operating point leaves nsink behind its 3 us filter
let settle = abs(v(nsink) - v(loop))
if settle > 1e-3
  echo "error: operating point not settled: nsink is $&settle V from the replica loop"
  quit 1
end

* a restorer resting on its floor says nothing of its offset, so the sinks must carry the ambient
let sink_ua = 1e6 * i(vsink)
echo "sink of input 1 at $&sink_ua uA"
if sink_ua < 25
  echo "error: the restorer is not holding x"
  quit 1
end

* x minus rx, and the same over the drop of rx below vdd, which is how the levels bench judges x
let drop = v(vdd) - v(rx)
let xa_mv = 1e3 * (v(xa) - v(rx))
let xb_mv = 1e3 * (v(xb) - v(rx))
let xa_pct = 100 * (v(xa) - v(rx)) / drop
let xb_pct = 100 * (v(xb) - v(rx)) / drop
echo "pair a"
echo "x_rx_mv = $&xa_mv"
echo "x_rx_pct = $&xa_pct"
echo "pair b"
echo "x_rx_mv = $&xb_mv"
echo "x_rx_pct = $&xb_pct"
.endc
.end

* rest levels that the corners must hold: clamps, sum, sink headroom and x against the replica
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode
xdut in1 in2 in3 in4 outp outn vdd 0 tica
xload outp outn vdd 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
  quit 1
end

* clamps at rest, each one judged
foreach n 1 2 3 4
  let clamp_rest_ua = 1e6 * abs(@m.xdut.xclamp{$n}.xmc.msky130_fd_pr__pfet_01v8[id])
  echo "clamp $n"
  echo "clamp_rest_ua = $&clamp_rest_ua"
end

* sum against its target of 32/49 of vdd
let sum_err_pct = 100 * (v(xdut.sum) / (v(vdd) * 32 / 49) - 1)
echo "sum_err_pct = $&sum_err_pct"

* x of each pair against the replica's
* the replica holds x through the sink current, so a split resistor or a leak shows here
let xa_err_pct = 100 * ((v(vdd) - v(xdut.xa)) / (v(vdd) - v(xdut.rx)) - 1)
let xb_err_pct = 100 * ((v(vdd) - v(xdut.xb)) / (v(vdd) - v(xdut.rx)) - 1)
echo "x_err_pct = $&xa_err_pct"
echo "x_err_pct = $&xb_err_pct"
echo "xa_err_pct = $&xa_err_pct"
echo "xb_err_pct = $&xb_err_pct"

* sink and cascode headroom in the replica, which sees the same drain levels as the four sinks
let sink_margin_mv = 1e3 * (v(xdut.xbias.rsink) - v(xdut.xbias.rdeg) - @m.xdut.xbias.xmsr.msky130_fd_pr__nfet_01v8[vdsat])
let cascode_margin_mv = 1e3 * (v(xdut.xbias.rin) - v(xdut.xbias.rsink) - @m.xdut.xbias.xmcr.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink $&sink_margin_mv mV, cascode $&cascode_margin_mv mV"
echo "sink_margin_mv = $&sink_margin_mv"
echo "sink_margin_mv = $&cascode_margin_mv"
.endc
.end

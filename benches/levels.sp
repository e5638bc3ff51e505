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
xdut in1 in2 in3 in4 outp outn vdd 0 clampret tica
vclampret clampret 0 0
xload outp outn vdd 0 comparator_load

* copies of the replica's sink and cascode, set to the replica's own terminal voltages after the first operating
* point, give their saturation voltages without probing a device inside the bias block
vsinkg sinkg 0 0
vsinkd sinkd 0 0
vsinks sinks 0 0
xsinkcopy sinkd sinkg sinks 0 sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9
vcascg cascg 0 0
vcascd cascd 0 0
vcascs cascs 0 0
xcascodecopy cascd cascg cascs 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9

.control
op

* a transient fallback of a failed operating point leaves ref behind sum
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
  quit 1
end

* clamps at rest, the four together through their return, which bounds each one
let clamp_rest_ua = 1e6 * abs(i(vclampret))
echo "clamp_rest_ua = $&clamp_rest_ua"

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
let sink_g = v(xdut.loop)
let sink_d = v(xdut.rsink)
let sink_s = v(xdut.rdeg)
let casc_g = v(xdut.ncas)
let casc_d = v(xdut.rin)
alter vsinkg dc = $&sink_g
alter vsinkd dc = $&sink_d
alter vsinks dc = $&sink_s
alter vcascg dc = $&casc_g
alter vcascd dc = $&casc_d
alter vcascs dc = $&sink_d
set first = $curplot
op
let sink_margin_mv = 1e3 * ({$first}.sink_d - {$first}.sink_s - @m.xsinkcopy.msky130_fd_pr__nfet_01v8[vdsat])
let cascode_margin_mv = 1e3 * ({$first}.casc_d - {$first}.sink_d - @m.xcascodecopy.msky130_fd_pr__nfet_01v8[vdsat])
echo "sink $&sink_margin_mv mV, cascode $&cascode_margin_mv mV"
echo "sink_margin_mv = $&sink_margin_mv"
echo "sink_margin_mv = $&cascode_margin_mv"
.endc
.end

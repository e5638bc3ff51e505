* operating point: rest levels, headroom and branch currents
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

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
  quit 1
end

* rest levels
let in_v = v(in1)
let boost_v = v(xdut.boost1)
let x_v = v(xdut.xcore.xa)
let sum_v = v(xdut.sum)
let out_v = v(outp)
let tail_v = v(xdut.xbalun.tail)
print in_v boost_v x_v sum_v out_v tail_v

* headroom
let pboost_vsd = v(vdd) - v(xdut.boost1)
let m1_vds = v(xdut.xcore.xa) - v(in1)
let sink_vds = v(xdut.xcore.xrgc1.sink) - v(xdut.xcore.xrgc1.deg)
print pboost_vsd m1_vds sink_vds

* branch currents in uA
let reference_ua = 1e6 * abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let sink_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let booster_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let booster_source_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xmp.msky130_fd_pr__pfet_01v8_lvt[id])
let m3_ua = 1e6 * abs(@m.xdut.xcore.xcomb1a.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
let tail_ua = 1e6 * abs(@m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[id])
let supply_ma = -1e3 * i(vdd)
print reference_ua sink_ua booster_ua booster_source_ua m3_ua tail_ua supply_ma
let keeper_copy_ua = 1e6 * abs(@m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[id])
print keeper_copy_ua

* transconductances in mS
let gm1_ms = 1e3 * @m.xdut.xcore.xrgc1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2_ms = 1e3 * @m.xdut.xcore.xrgc1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
print gm1_ms gm2_ms
.endc
.end

* operating point of the devices inside the core, the balun and the bias block, on their schematics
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

* sink headroom of input 1
let sink_vds = v(xdut.xcore.xrgc1.sink) - v(xdut.xcore.xrgc1.deg)
print sink_vds

* branch currents of input 1 and pair a in uA
let m1_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xm1.msky130_fd_pr__nfet_01v8_lvt[id])
let booster_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xm2.msky130_fd_pr__nfet_01v8_lvt[id])
let booster_source_ua = 1e6 * abs(@m.xdut.xcore.xrgc1.xmp.msky130_fd_pr__pfet_01v8[id])
let m3_ua = 1e6 * abs(@m.xdut.xcore.xcomb1a.xm3.msky130_fd_pr__pfet_01v8_lvt[id])
print m1_ua booster_ua booster_source_ua m3_ua

* m3 and its cascode of pair a, over their saturation voltage
let m3_vsd = v(xdut.xcore.xcomb1a.src) - v(xdut.xcore.xcomb1a.d3)
let m3_margin_mv = 1e3 * (m3_vsd - abs(@m.xdut.xcore.xcomb1a.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
let cascode_vsd = v(xdut.xcore.xcomb1a.d3) - v(xdut.ia)
let cascode_margin_mv = 1e3 * (cascode_vsd - abs(@m.xdut.xcore.xcomb1a.xmc3.msky130_fd_pr__pfet_01v8[vdsat]))
print m3_vsd m3_margin_mv cascode_vsd cascode_margin_mv

* transconductances in mS
let gm1_ms = 1e3 * @m.xdut.xcore.xrgc1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
let gm2_ms = 1e3 * @m.xdut.xcore.xrgc1.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
print gm1_ms gm2_ms

* balun tail, reference and keeper copy
let tail_v = v(xdut.xbalun.tail)
let tail_ua = 1e6 * abs(@m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[id])
let reference_ua = 1e6 * abs(@m.xdut.xbias.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
let keeper_copy_ua = 1e6 * abs(@m.xdut.xbias.xmpk.msky130_fd_pr__pfet_01v8_lvt[id])
print tail_v tail_ua reference_ua keeper_copy_ua
.endc
.end

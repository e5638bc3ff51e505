* small-signal parameters of m3 in both first combiners, on the core schematic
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

foreach pair a b
  let m3_gm_ms = 1e3 * @m.xdut.xcore.xcomb1{$pair}.xm3.msky130_fd_pr__pfet_01v8_lvt[gm]
  let m3_gds_us = 1e6 * @m.xdut.xcore.xcomb1{$pair}.xm3.msky130_fd_pr__pfet_01v8_lvt[gds]
  echo "pair $pair"
  echo "m3_gm_ms = $&m3_gm_ms"
  echo "m3_gds_us = $&m3_gds_us"
end
.endc
.end

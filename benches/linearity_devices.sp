combiner m3 and balun tail headroom at a 60 uA pulse on input 1, on the schematics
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

ipd1 cat j1 PULSE(0 60u 20n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref)
save v(xdut.xcore.xcomb1a.src) v(xdut.ia) v(xdut.xcore.xcomb1b.src) v(xdut.ib)
save @m.xdut.xcore.xcomb1a.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save @m.xdut.xcore.xcomb1b.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat]
save v(xdut.xbalun.tail) @m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[vdsat]
tran 10p 80n

* operating point
meas tran op_sum find v(xdut.sum) at=0
meas tran op_ref find v(xdut.ref) at=0
if abs(op_ref - op_sum) > 1m
  echo "error: no dc operating point, ref is off sum by more than 1 mV"
  quit 1
end

* m3 margins at the output peak
let diff = v(outp) - v(outn)
meas tran peak_time max_at diff from=20n to=80n
let m3a_vsd = v(xdut.xcore.xcomb1a.src) - v(xdut.ia)
let m3b_vsd = v(xdut.xcore.xcomb1b.src) - v(xdut.ib)
meas tran m3a_vsd_peak find m3a_vsd at=peak_time
meas tran m3b_vsd_peak find m3b_vsd at=peak_time
meas tran m3a_vdsat find @m.xdut.xcore.xcomb1a.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=peak_time
meas tran m3b_vdsat find @m.xdut.xcore.xcomb1b.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat] at=peak_time
let m3a_margin_v = m3a_vsd_peak - abs(m3a_vdsat)
let m3b_margin_v = m3b_vsd_peak - abs(m3b_vdsat)
print m3a_margin_v m3b_margin_v

* balun tail margin at the same peak
meas tran tail_vds find v(xdut.xbalun.tail) at=peak_time
meas tran tail_vdsat find @m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=peak_time
let tail_margin_v = tail_vds - tail_vdsat
print tail_margin_v
.endc
.end

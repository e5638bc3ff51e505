combiner linearity: 10 to 60 uA pulses on input 1 and shared by all four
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

* amplitudes are set by alter before each run
ipd1 cat j1 PULSE(0 0 20n 2n 2n 1.8n 1u)
ipd2 cat j2 PULSE(0 0 20n 2n 2n 1.8n 1u)
ipd3 cat j3 PULSE(0 0 20n 2n 2n 1.8n 1u)
ipd4 cat j4 PULSE(0 0 20n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save v(outp) v(outn) v(xdut.sum) v(xdut.ref) v(xdut.xbalun.tail)
save @m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xdut.xclamp1.xmc.msky130_fd_pr__pfet_01v8[id]

* peaks file
* each row holds the level before the pulse and the extremes after it, and the post script takes the signed peak
echo "# case total_ua base_v top_v bottom_v" > linearity_peaks.txt

* input 1 alone
* 60 uA must run last, because the headroom checks below read its plot
foreach ua 10 20 30 40 50 60
  destroy all
  let amp = $ua * 1u
  alter @ipd1[pulse] = [ 0 $&amp 20n 2n 2n 1.8n 1u ]
  tran 10p 80n
  meas tran op_sum find v(xdut.sum) at=0
  meas tran op_ref find v(xdut.ref) at=0
  if abs(op_ref - op_sum) > 1m
    echo "error: no dc operating point, ref is off sum by more than 1 mV"
    quit 1
  end
  let diff = v(outp) - v(outn)
  meas tran base avg diff from=18n to=20n
  meas tran top max diff from=20n to=80n
  meas tran bottom min diff from=20n to=80n
  echo "single $ua $&base $&top $&bottom" >> linearity_peaks.txt
  wrdata pulse_{$ua}ua.txt diff
end

* balun headroom at the output peak of the 60 uA run
meas tran peak_time max_at diff from=20n to=80n
meas tran sum_v find v(xdut.sum) at=peak_time
meas tran tail_vds find v(xdut.xbalun.tail) at=peak_time
meas tran tail_vdsat find @m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8[vdsat] at=peak_time
let tail_margin_v = tail_vds - tail_vdsat

* clamp current, and its share of the 60 uA pulse
let clamp_current = abs(@m.xdut.xclamp1.xmc.msky130_fd_pr__pfet_01v8[id])
meas tran clamp_rest avg clamp_current from=18n to=20n
meas tran clamp_peak max clamp_current from=20n to=80n
let clamp_rest_ua = 1e6 * clamp_rest
let clamp_peak_ua = 1e6 * clamp_peak
let clamp_share_pct = 100 * (clamp_peak - clamp_rest) / 60u
print sum_v tail_margin_v clamp_peak_ua clamp_rest_ua clamp_share_pct

* the same totals shared equally by all four inputs
foreach ua 10 20 30 40 50 60
  destroy all
  let amp = $ua * 0.25u
  alter @ipd1[pulse] = [ 0 $&amp 20n 2n 2n 1.8n 1u ]
  alter @ipd2[pulse] = [ 0 $&amp 20n 2n 2n 1.8n 1u ]
  alter @ipd3[pulse] = [ 0 $&amp 20n 2n 2n 1.8n 1u ]
  alter @ipd4[pulse] = [ 0 $&amp 20n 2n 2n 1.8n 1u ]
  tran 10p 80n
  meas tran op_sum find v(xdut.sum) at=0
  meas tran op_ref find v(xdut.ref) at=0
  if abs(op_ref - op_sum) > 1m
    echo "error: no dc operating point, ref is off sum by more than 1 mV"
    quit 1
  end
  let diff = v(outp) - v(outn)
  meas tran base avg diff from=18n to=20n
  meas tran top max diff from=20n to=80n
  meas tran bottom min diff from=20n to=80n
  echo "shared $ua $&base $&top $&bottom" >> linearity_peaks.txt
end
.endc
.end

model fit: pulse peaks of each input, 10 uA up to below the clamp level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tica.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* amplitudes are set by alter before each run
ipd1 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd2 cat j2 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd3 cat j3 PULSE(0 0 1n 2n 2n 1.8n 1u)
ipd4 cat j4 PULSE(0 0 1n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
set num_threads=1
save outp outn xdut.sum xdut.ref
echo "# input peak_ua base_v top_v" > pulse_peaks.txt

foreach input 1 2 3 4
  foreach ua $AMPLITUDES_UA
    destroy all
    let amp = $ua * 1u
    alter @ipd{$input}[pulse] = [ 0 $&amp 1n 2n 2n 1.8n 1u ]
    tran 10p 12n
    alter @ipd{$input}[pulse] = [ 0 0 1n 2n 2n 1.8n 1u ]
    meas tran op_sum find v(xdut.sum) at=0
    meas tran op_ref find v(xdut.ref) at=0
    if abs(op_ref - op_sum) > 1m
      echo "error: no dc operating point, ref is off sum by more than 1 mV"
      quit 1
    end
    let diff = v(outp) - v(outn)
    meas tran base avg diff from=0.5n to=1n
    meas tran top max diff from=1n to=12n
    echo "$input $ua $&base $&top" >> pulse_peaks.txt
  end
end
echo "done = 1"
quit 0
.endc
.end

model fit: operating point, transimpedance and noise of each input
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/tica.sp
.include $ROOT/benches/photodiode.sp
.include $ROOT/benches/comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* photocurrent sources, switched on one at a time
ipd1 cat j1 dc 0 ac 0
ipd2 cat j2 dc 0 ac 0
ipd3 cat j3 dc 0 ac 0
ipd4 cat j4 dc 0 ac 0
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* a transient fallback of a failed operating point leaves ref behind sum
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "error: operating point not settled, ref is $&settle V from sum"
  quit 1
end
let offset_mv = 1000 * (v(outp) - v(outn))
let sum_v = v(xdut.sum)
echo "offset_mv = $&offset_mv"
echo "sum_v = $&sum_v"

* rest levels that the static sweep starts from
foreach net nsink ncas pboost pcas ntail vkeep vclamp lpfb loop cgm boost1 boost2 boost3 boost4 ia ib sum
  let level = v(xdut.$net)
  echo "rest_$net = $&level"
end
foreach net in1 in2 in3 in4 outp outn
  let level = v($net)
  echo "rest_$net = $&level"
end

* output noise density, the same for every input
* the first noise run of a deck keeps its spectrum in plot noise1
alter ipd1 acmag=1
noise v(outp,outn) ipd1 dec 50 1meg 1g
alter ipd1 acmag=0
setplot noise1
wrdata onoise.txt onoise_spectrum

* transimpedance of each input
foreach input 1 2 3 4
  alter ipd{$input} acmag=1
  ac dec 50 1meg 10g
  alter ipd{$input} acmag=0
  let zt = mag(v(outp) - v(outn))
  wrdata zt_input{$input}.txt zt
end

echo "done = 1"
quit 0
.endc
.end

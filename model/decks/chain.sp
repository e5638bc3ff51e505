model fit: static output against a dc input current, keeper held off and ref held at the rest level of sum
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/comparator_load.sp

vdd vdd 0 {vdd}
xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias
xcore in1 in2 in3 in4 boost1 boost2 boost3 boost4 boost1 boost2 boost3 boost4 ia ib xa xb nsink ncas pboost pcas vdd 0 core
xclamp1 in1 vclamp 0 0 clamp
xclamp2 in2 vclamp 0 0 clamp
xclamp3 in3 vclamp 0 0 clamp
xclamp4 in4 vclamp 0 0 clamp

* the keeper holds sum only past the balun's full swing, so the signal path is fitted without it
xcomb2 ia ib sum 0 vdd 0 comb2

* the low-pass holds ref over a pulse
vref ref 0 $SUM_V
xbalun sum ref outp outn ntail vdd 0 balun
xload outp outn vdd 0 comparator_load

* light pulls current into the input
iin1 0 in1 dc 0
iin2 0 in2 dc 0
iin3 0 in3 dc 0
iin4 0 in4 dc 0

* every op starts from the rest levels of the whole circuit, because from zero the extracted core
* needs gmin stepping at each current, which takes most of the time of the fit
$NODESETS

.control
set num_threads=1

* one operating point for each current, because a dc sweep of the extracted core falls back to gmin
* stepping at every point and takes far longer
foreach input 1 2 3 4
  echo "# input_ua out_v" > chain_input{$input}.txt
  foreach ua $CHAIN_UA
    let current = $ua * 1u
    alter @iin{$input}[dc] = current
    op
    let out = v(outp) - v(outn)
    echo "$ua $&out" >> chain_input{$input}.txt
  end
  alter @iin{$input}[dc] = 0
end
echo "done = 1"
quit 0
.endc
.end

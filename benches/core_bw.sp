* core bandwidth: output current of each pair into its second combiner, from each input
.include ../circuits/bias.sp
.include ../circuits/clamp.sp
.include ../circuits/comb2.sp
.include ../circuits/restore.sp
.include photodiode.sp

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

* core, each booster output joined to its m1 gate
xcore in1 in2 in3 in4 boost1 boost2 boost3 boost4 boost1 boost2 boost3 boost4 ia ib xa xb nsink ncas pboost pcas vdd 0 core

* clamps, bias with both loops closed, restorers
xclamp1 in1 vclamp 0 0 clamp
xclamp2 in2 vclamp 0 0 clamp
xclamp3 in3 vclamp 0 0 clamp
xclamp4 in4 vclamp 0 0 clamp
xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias
xrestorea xa rx in1 in2 ctla ctla vdd 0 restore
xrestoreb xb rx in3 in4 ctlb ctlb vdd 0 restore

* pair currents into the second combiner
vpaira ia ia_load 0
vpairb ib ib_load 0
xcomb2 ia_load ib_load sum vkeep vdd 0 comb2

* wire loads of the top level
cwa ia 0 50f
cwb ib 0 50f
cws sum 0 60f
cwk vkeep 0 50f
cwc vclamp 0 100f
cwi1 in1 0 30f
cwi2 in2 0 30f
cwi3 in3 0 30f
cwi4 in4 0 30f
cwb1 boost1 0 20f
cwb2 boost2 0 20f
cwb3 boost3 0 20f
cwb4 boost4 0 20f
cwxa xa 0 10f
cwxb xb 0 10f
cwrx rx 0 20f

.control
op

* a transient fallback of a failed operating point leaves nsink behind its 3 us filter, so no figure is printed then
let settle = abs(v(nsink) - v(loop))
if settle > 1e-3
  echo "operating point not settled: nsink is $&settle V from the replica loop"
else
  save vpaira#branch vpairb#branch
  set pair = ( a a b b )

  foreach input 1 2 3 4
    alter ipd{$input} acmag=1
    ac dec 50 1meg 10g
    alter ipd{$input} acmag=0

    * the response is a band-pass, as in the whole circuit, so 10 MHz is the reference
    let gain_db = db(i(vpair$pair[$input]))
    let gain10 = -1e3
    let bw = -1
    meas ac gain10 find gain_db at=10meg
    let rel = gain_db - gain10
    meas ac bw when rel=-3 fall=1 from=10meg

    * a failed measure keeps its placeholder, which is never printed
    echo "input $input"
    if gain10 > -1e3
      echo "current_gain_db = $&gain10"
    end
    if bw > 0
      let bw_mhz = bw / 1e6
      echo "bw_mhz = $&bw_mhz"
    end
  end
end
.endc
.end

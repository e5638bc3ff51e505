* stability: return ratio of every loop by double injection
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* photodiodes, dark until the restorers are probed with ambient light
ipd1 cat j1 dc 0
ipd2 cat j2 dc 0
ipd3 cat j3 dc 0
ipd4 cat j4 dc 0
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd4 in4 j4 cat photodiode
xpd3 in3 j3 cat photodiode

* the combiner, with each loop broken by a probe: v(gate) = v(boost) + vprobe
xcore in1 in2 in3 in4 boost1 boost2 boost3 boost4 gate1 gate2 gate3 gate4 ia ib xa xb nsink ncas pboost pcas vdd 0 core
xclamp1 in1 vclamp 0 0 clamp
xclamp2 in2 vclamp 0 0 clamp
xclamp3 in3 vclamp 0 0 clamp
xclamp4 in4 vclamp 0 0 clamp
xrestorea xa rx in1 in2 ctla gatea vdd 0 restore
xrestoreb xb rx in3 in4 ctlb gateb vdd 0 restore
xcomb2 ia ib sum vkeep vdd 0 comb2
xlpf sum ref lpfb 0 lpf
xbalun sum ref outp outn ntail vdd 0 balun
xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loopa loopb refa refb rsrc ngate rin rsink rdeg bias
xload outp outn vdd 0 comparator_load

* wire loads of tica.sp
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

* probes
vp1 gate1 boost1 dc 0 ac 0
ip1 0 boost1 dc 0 ac 0
vp2 gate2 boost2 dc 0 ac 0
ip2 0 boost2 dc 0 ac 0
vp3 gate3 boost3 dc 0 ac 0
ip3 0 boost3 dc 0 ac 0
vp4 gate4 boost4 dc 0 ac 0
ip4 0 boost4 dc 0 ac 0
vp5 loopb loopa dc 0 ac 0
ip5 0 loopa dc 0 ac 0
vp6 refb refa dc 0 ac 0
ip6 0 refa dc 0 ac 0
vp7 gatea ctla dc 0 ac 0
ip7 0 ctla dc 0 ac 0
vp8 gateb ctlb dc 0 ac 0
ip8 0 ctlb dc 0 ac 0

.control
set wr_singlescale
op
set drive = ( boost1 boost2 boost3 boost4 loopa refa ctla ctlb )
set load = ( gate1 gate2 gate3 gate4 loopb refb gatea gateb )
foreach n 1 2 3 4 5 6 7 8

  * a dark restorer rests on its floor with no loop gain, so the restorers are probed with 50 uA on every input
  if $n = 7
    foreach k 1 2 3 4
      alter ipd$k dc = 50u
    end
    op
  end

  alter vp$n acmag = 1
  ac dec 20 1e3 1e11
  wrdata tianv$n v($drive[$n]) v($load[$n])
  alter vp$n acmag = 0
  alter ip$n acmag = 1
  ac dec 20 1e3 1e11
  wrdata tiani$n i(vp$n)
  alter ip$n acmag = 0
end
.endc
.end

.subckt tica in1 in2 in3 in4 outp outn vdd vss clampret

* buffers and first combiners, each booster output joined to its m1 gate
xcore in1 in2 in3 in4 boost1 boost2 boost3 boost4 boost1 boost2 boost3 boost4 ia ib xa xb nsink ncas pboost pcas vdd vss core

* dc restorers, each loop closed from ctl to gate
xrestorea xa rx in1 in2 ctla ctla vdd vss restore
xrestoreb xb rx in3 in4 ctlb ctlb vdd vss restore

* clamps, their return a port of its own, so that a 20 mA pulse stays off the signal ground
xclamp1 in1 vclamp clampret vss clamp
xclamp2 in2 vclamp clampret vss clamp
xclamp3 in3 vclamp clampret vss clamp
xclamp4 in4 vclamp clampret vss clamp

* second combiner and balun
xcomb2 ia ib sum vkeep vdd vss comb2
xlpf sum ref lpfb vss lpf
xbalun sum ref outp outn ntail vdd vss balun

* bias, both loops closed
xbias vdd vss nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias

* wire load
cwa ia vss 50f ; estimate: core to second combiner
cwb ib vss 50f ; estimate
cws sum vss 60f ; estimate: sum to the balun and the low-pass
cwp outp vss 30f ; estimate: route to the comparator
cwn outn vss 30f ; estimate
cwk vkeep vss 50f ; estimate
cwc vclamp vss 100f ; estimate: clamp gate line
cwi1 in1 vss 30f ; estimate: input pad route
cwi2 in2 vss 30f ; estimate
cwi3 in3 vss 30f ; estimate
cwi4 in4 vss 30f ; estimate
cwb1 boost1 vss 20f ; estimate: booster output to m1 gate
cwb2 boost2 vss 20f ; estimate
cwb3 boost3 vss 20f ; estimate
cwb4 boost4 vss 20f ; estimate
cwxa xa vss 10f ; estimate: x to its restorer beside the core
cwxb xb vss 10f ; estimate
cwrx rx vss 20f ; estimate: replica x to both restorers
.ends tica

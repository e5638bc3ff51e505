.include rgc.sp
.include comb1.sp

.subckt core in1 in2 in3 in4 boost1 boost2 boost3 boost4 gate1 gate2 gate3 gate4 ia ib xa xb nsink ncas pboost pcas vdd vss

* pair a
xrgc1 in1 xa boost1 gate1 nsink ncas pboost vdd vss rgc
xrgc2 in2 xa boost2 gate2 nsink ncas pboost vdd vss rgc
xcomb1a xa ia pcas vdd vss comb1

* pair b
xrgc3 in3 xb boost3 gate3 nsink ncas pboost vdd vss rgc
xrgc4 in4 xb boost4 gate4 nsink ncas pboost vdd vss rgc
xcomb1b xb ib pcas vdd vss comb1
.ends core

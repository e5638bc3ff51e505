* bias startup: reference after a supply ramp from 0 V over its operating point, on the bias block alone
.include ../circuits/bias.sp

* the operating point takes the dc value, the transient starts from the ramp's 0 V
vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})

* both loops closed, as in the whole circuit
xdut vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop ref ref rsrc ngate rin rsink rdeg bias

* working state of the reference, so that the operating point cannot land on zero current
.nodeset v(ngate)=0.77 v(rsrc)=0.1

.control
op
let rsrc_op = v(rsrc)
tran 10n 30u
meas tran rsrc_ramp avg v(rsrc) from=29u to=30u
let ratio = rsrc_ramp / op1.rsrc_op
let rsrc_op_v = op1.rsrc_op
print ratio rsrc_op_v rsrc_ramp
.endc
.end

* clamp current at the highest input that a 20 mA pulse may reach, with vclamp from the bias block
.include ../circuits/bias.sp

vdd vdd 0 {vdd}

* the input may rise to 1.98 V, the gate limit of the booster m2, and to 0.3 V over vdd, where the p-well of m1 starts
* to conduct, whichever is lower
vin in 0 {min(1.98, vdd + 0.3)}

xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias
xdut in vclamp 0 0 clamp

.control
op

* a transient fallback of a failed operating point leaves nsink behind its 3 us filter
let settle = abs(v(nsink) - v(loop))
if settle > 1e-3
  echo "operating point not settled: nsink is $&settle V from the replica loop"
  quit 1
end

let in_v = v(in)
let vclamp_v = v(vclamp)
let clamp_ma = -1e3 * i(vin)
print in_v vclamp_v clamp_ma
.endc
.end

* keeper current at rest, with sum at the low edge of its rest band and vkeep from the bias block
.include ../circuits/bias.sp

vdd vdd 0 {vdd}

* the keeper's drain has its own source, so its current reads apart from the bias block's
vkeeper vdd_keeper 0 {vdd}

* the replica loop holds sum at 32/49 of vdd within the 2 % of row sum_level, and the low edge gives the keeper
* the most vgs
vsum sum 0 {0.98 * 32 / 49 * vdd}

xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias
xdut ia ib sum vkeep vdd_keeper 0 comb2

.control
op

* a transient fallback of a failed operating point leaves nsink behind its 3 us filter
let settle = abs(v(nsink) - v(loop))
if settle > 1e-3
  echo "operating point not settled: nsink is $&settle V from the replica loop"
  quit 1
end

* sum rises by the keeper's current times r4, so its share of r4's current is its share of the sum level
let keeper_a = -i(vkeeper)
let r4_a = keeper_a - i(vsum)
let keeper_rest_pct = 100 * keeper_a / r4_a
let keeper_na = 1e9 * keeper_a
let vgs_mv = 1e3 * (v(vkeep) - v(sum))
echo "keeper $&keeper_na nA at a vgs of $&vgs_mv mV"
echo "keeper_rest_pct = $&keeper_rest_pct"
.endc
.end

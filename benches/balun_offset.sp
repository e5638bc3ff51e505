* balun output offset with both inputs at the dc level of sum
.include ../circuits/bias.sp
.include comparator_load.sp

vdd vdd 0 {vdd}

* the bias loop holds sum at 32/49 of vdd, and the low-pass hands the same dc to ref
vin in 0 {32 / 49 * vdd}

* ntail from the bias block with both of its loops closed, as in the whole circuit
xbias vdd 0 nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loop loop cgm cgm rsrc ngate rin rsink rdeg bias

xdut in in outp outn ntail vdd 0 balun
xload outp outn vdd 0 comparator_load

.control
op

* a reference that failed to start leaves the tail off, so no figure is printed then
let tail = v(ntail)
if tail < 0.3
  echo "tail gate at $&tail V: the reference did not start"
else
  let vos_mv = 1e3 * (v(outp) - v(outn))
  let out_cm = (v(outp) + v(outn)) / 2
  echo "vos_mv = $&vos_mv"
  echo "out_cm = $&out_cm"
end
.endc
.end

* tica supply power in the dark
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* no light, so no photocurrent sources
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica

* the comparator load has its own supply, so its current is left out
vload vddload 0 {vdd}
xload outp outn vddload 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
else
  save vdd vdd#branch
  tran 0.1n 50n
  let supply = -v(vdd) * i(vdd)
  let power = -1
  meas tran power avg supply from=20n to=50n
  if power > 0
    let p_mw = 1e3 * power
    echo "p_mw = $&p_mw"
  end
end
.endc
.end

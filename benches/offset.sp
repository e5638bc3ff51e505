* tica differential output offset in the dark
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
xload outp outn vdd 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
else

  * the operating point holds the 8 us low-pass, so 20 ns from it is enough
  save outp outn
  tran 0.1n 20n
  let vd = v(outp) - v(outn)
  let vos = 1e9
  meas tran vos avg vd from=15n to=20n
  if abs(vos) < 1e9
    let vos_mv = 1e3 * vos
    echo "vos_mv = $&vos_mv"
  end
end
.endc
.end

* tica differential output over a ripple on vdd, inputs dark
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 dc {vdd} ac 1
vcat cat 0 3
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
  quit 1
end

save outp outn in1
ac dec 50 10k 1g
let gain_db = db(v(outp) - v(outn))
wrdata psrr.txt gain_db

* the worst over the whole sweep, and spot frequencies for the datasheet
let psrr_db = 0
let psrr_hz = 0
meas ac psrr_db max gain_db from=10k to=1g
meas ac psrr_hz max_at gain_db from=10k to=1g
let psrr_mhz = psrr_hz / 1e6
echo "psrr_db = $&psrr_db"
echo "psrr_mhz = $&psrr_mhz"
foreach spot 100k 1meg 10meg 100meg
  let spot_db = 0
  meas ac spot_db find gain_db at=$spot
  echo "psrr_at_$spot = $&spot_db"
end

* ripple on the first input, which the cells turn into current
let in_vv = mag(v(in1))
foreach spot 1meg 300meg
  let spot_vv = 0
  meas ac spot_vv find in_vv at=$spot
  echo "in_ripple_at_$spot = $&spot_vv"
end
.endc
.end

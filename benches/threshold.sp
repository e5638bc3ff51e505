combiner clamp threshold: pulse peak on input 1 at which the clamp takes a tenth of it
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

* the amplitude is set by alter before each run
ipd1 cat j1 PULSE(0 0 1n 2n 2n 1.8n 1u)

xdut in1 in2 in3 in4 outp outn vdd 0 tica
xload outp outn vdd 0 comparator_load

.option reltol=1e-4

.control
save @m.xdut.xclamp1.xmc.msky130_fd_pr__pfet_01v8[id]
op
set keep = $curplot

* bisection on a log scale between 100 uA and 3 mA, which must bracket the threshold
let low = 100e-6
let high = 3e-3
let amp = 0
let share_low = 1
let share_high = 0
foreach end low high
  let {$keep}.amp = {$keep}.{$end}
  let amp = {$keep}.amp
  alter @ipd1[pulse] = [ 0 $&amp 1n 2n 2n 1.8n 1u ]
  tran 10p 12n
  let clamp_current = abs(@m.xdut.xclamp1.xmc.msky130_fd_pr__pfet_01v8[id])
  meas tran clamp_peak max clamp_current from=1n to=12n
  let share = clamp_peak / {$keep}.amp
  let pulse_ua = 1e6 * {$keep}.amp
  echo "clamp at $&pulse_ua uA: $&share of the pulse"
  let {$keep}.share_{$end} = share
end
setplot $keep
if share_low ge 0.1 or share_high lt 0.1
  echo "error: the clamp threshold is not between 100 uA and 3 mA"
  quit 1
end

* 8 halvings of a 30:1 range leave the threshold within 1.3 %
foreach step 1 2 3 4 5 6 7 8
  let {$keep}.amp = sqrt({$keep}.low * {$keep}.high)
  let amp = {$keep}.amp
  alter @ipd1[pulse] = [ 0 $&amp 1n 2n 2n 1.8n 1u ]
  tran 10p 12n
  let clamp_current = abs(@m.xdut.xclamp1.xmc.msky130_fd_pr__pfet_01v8[id])
  meas tran clamp_peak max clamp_current from=1n to=12n
  let share = clamp_peak / {$keep}.amp
  let pulse_ua = 1e6 * {$keep}.amp
  echo "clamp at $&pulse_ua uA: $&share of the pulse"
  if share < 0.1
    let {$keep}.low = {$keep}.amp
  else
    let {$keep}.high = {$keep}.amp
  end
end

setplot $keep
let clamp_ua = 1e6 * sqrt(low * high)
print clamp_ua
.endc
.end

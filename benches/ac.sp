* tica transimpedance and bandwidth from each input
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

* dark inputs
* ac_ambient.sp includes this deck and sets its own level after it, since the last .param wins
.param ambient=0

vdd vdd 0 {vdd}
vcat cat 0 3

* photocurrent sources, switched on one at a time
ipd1 cat j1 dc {ambient} ac 0
ipd2 cat j2 dc {ambient} ac 0
ipd3 cat j3 dc {ambient} ac 0
ipd4 cat j4 dc {ambient} ac 0
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "error: operating point not settled: ref is $&settle V from sum"
  quit 1
end

set opplot = $curplot
save outp outn in1 xdut.boost1
let ztmax = -1e3
let ztmin = 1e3

foreach input 1 2 3 4
  alter ipd{$input} acmag=1
  ac dec 50 1meg 10g
  alter ipd{$input} acmag=0

  * the response is a band-pass from about 20 kHz, so 10 MHz is the reference
  let zdb = db(v(outp) - v(outn))
  wrdata zt_input{$input}.txt zdb
  let phase = 180 / pi * cph(v(outp) - v(outn))
  let zt10 = -1e3
  let phase10 = -1e3
  let bw = -1
  meas ac zt10 find zdb at=10meg
  meas ac phase10 find phase at=10meg
  let rel = zdb - zt10
  meas ac bw when rel=-3 fall=1 from=10meg

  * booster gain and input impedance of input 1
  if $input = 1
    let boost_gain = mag(v(xdut.boost1)) / mag(v(in1))
    let input_ohm = mag(v(in1))
    let booster_gain = -1
    let zin_ohm = -1
    meas ac booster_gain find boost_gain at=10meg
    meas ac zin_ohm find input_ohm at=10meg
  end

  * a failed measure keeps its placeholder
  * 40 dBOhm, 100 ohm, is far below any working corner, so less is taken as a dead output
  echo "input $input"
  if zt10 < 40 or bw <= 0
    echo "error: input $input gives no transimpedance at 10 MHz or no -3 dB point above it"
    quit 1
  end
  echo "zt_db = $&zt10"
  echo "phase_deg = $&phase10"
  let {$opplot}.ztmax = max({$opplot}.ztmax, zt10)
  let {$opplot}.ztmin = min({$opplot}.ztmin, zt10)
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
end

setplot $opplot
let zt_spread_db = ztmax - ztmin
echo "zt_spread_db = $&zt_spread_db"
.endc
.end

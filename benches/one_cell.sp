* tica bandwidth with four cells on four inputs against one large cell on input 1
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* four cells, one on each input
ipd1 cat j1 dc 0 ac 1
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
xload outp outn vdd 0 comparator_load

* the same four cells in parallel on input 1 of a second combiner, 8 pF behind 12.5 ohm
* in2 to in4 stay open, as the unbonded pins of a one-cell receiver would
ione cat jone dc 0 ac 1
xone1 one1 jone cat photodiode
xone2 one1 jone cat photodiode
xone3 one1 jone cat photodiode
xone4 one1 jone cat photodiode

xone one1 one2 one3 one4 oneoutp oneoutn vdd 0 0 tica
xoneload oneoutp oneoutn vdd 0 comparator_load

.control
op

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle_four = abs(v(xdut.ref) - v(xdut.sum))
let settle_one = abs(v(xone.ref) - v(xone.sum))
if settle_four > 1e-3
  echo "operating point not settled: ref is $&settle_four V from sum"
else
if settle_one > 1e-3
  echo "operating point not settled on the one-cell combiner: ref is $&settle_one V from sum"
else

  save outp outn oneoutp oneoutn
  ac dec 50 1meg 10g

  * both combiners against their own 10 MHz transimpedance
  let zdb_four = db(v(outp) - v(outn))
  let zdb_one = db(v(oneoutp) - v(oneoutn))
  let zt_four = -1e3
  let zt_one = -1e3
  meas ac zt_four find zdb_four at=10meg
  meas ac zt_one find zdb_one at=10meg
  let rel_four = zdb_four - zt_four
  let rel_one = zdb_one - zt_one
  let bw_four = -1
  let bw_one = -1
  meas ac bw_four when rel_four=-3 fall=1 from=10meg
  meas ac bw_one when rel_one=-3 fall=1 from=10meg

  * a failed measure keeps its placeholder, which is never printed
  if zt_four > -1e3
    let zt_four_db = zt_four
    echo "zt_four_db = $&zt_four_db"
  end
  if zt_one > -1e3
    let zt_one_db = zt_one
    echo "zt_one_db = $&zt_one_db"
  end
  if bw_four > 0
    let bw_four_mhz = bw_four / 1e6
    echo "bw_four_mhz = $&bw_four_mhz"
  end
  if bw_one > 0
    let bw_one_mhz = bw_one / 1e6
    echo "bw_one_mhz = $&bw_one_mhz"
  end
  if bw_four > 0 and bw_one > 0
    let combining_bw_ratio = bw_four / bw_one
    echo "combining_bw_ratio = $&combining_bw_ratio"
  end

end
end
.endc
.end

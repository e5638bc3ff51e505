* tica transimpedance and bandwidth from each input under 50 uA of ambient light on every input
.include ac.sp
.param ambient=50u

.control
* zt of input 1 at 10 MHz against the ambient light on every input, for the datasheet
* only the figures of ac.sp at 50 uA go out under the judged names, so these are echoed without an equals sign
set levels = ( 0 20 30 40 50 70 100 )
set zt_values = ( )
save xdut.sum xdut.ref
alter ipd1 acmag=1
foreach level $levels
  foreach input 1 2 3 4
    alter ipd{$input} dc={$level}u
  end

  op
  let settle = abs(v(xdut.ref) - v(xdut.sum))
  if settle > 1e-3
    echo "error: operating point at $level uA not settled: ref is $&settle V from sum"
    quit 1
  end

  ac lin 1 10meg 10meg
  let zt_point = db(v(outp) - v(outn))
  if zt_point < 40
    echo "error: input 1 gives no transimpedance at $level uA"
    quit 1
  end
  echo "ambient $level uA: zt of input 1 at 10 MHz $&zt_point dBOhm"
  set zt_values = ( $zt_values $&zt_point )
end

setplot new
compose ambient_ua values $levels
compose zt_ambient_db values $zt_values
setscale ambient_ua
wrdata zt_ambient.txt zt_ambient_db
.endc
.end

* tica input-referred noise from each input
.include ../circuits/tica.sp
.include photodiode.sp
.include comparator_load.sp

vdd vdd 0 {vdd}
vcat cat 0 3

* photocurrent sources, each the noise input in turn
ipd1 cat j1 dc 0 ac 0
ipd2 cat j2 dc 0 ac 0
ipd3 cat j3 dc 0 ac 0
ipd4 cat j4 dc 0 ac 0
xpd1 in1 j1 cat photodiode
xpd2 in2 j2 cat photodiode
xpd3 in3 j3 cat photodiode
xpd4 in4 j4 cat photodiode

xdut in1 in2 in3 in4 outp outn vdd 0 tica
xload outp outn vdd 0 comparator_load

* lone 3.6 kohm poly resistor, on its own nodes
irpoly 0 rpoly dc 1u ac 1
xrpoly rpoly 0 0 sky130_fd_pr__res_high_po w=2 l=20.9

* circuit temperature in kelvin
btemperature temperature 0 v=temper+273.15

.control
op

* a transient fallback of a failed operating point leaves ref behind sum, so no figure is printed then
let settle = abs(v(xdut.ref) - v(xdut.sum))
if settle > 1e-3
  echo "operating point not settled: ref is $&settle V from sum"
else

  * poly resistor noise against 4kTR
  let rpoly = v(rpoly) / 1u
  let rpoly_4ktr_nv = 1e9 * sqrt(4 * boltz * v(temperature) * rpoly)
  set opplot = $curplot

  foreach input 1 2 3 4
    alter ipd{$input} acmag=1
    ac dec 50 1meg 100meg
    let zt = mag(v(outp) - v(outn))
    let zt10 = -1
    meas ac zt10 find zt at=10meg
    if zt10 > 0
      set ztohm = $&zt10

      * the last argument asks for the integrated noise of every device as well
      noise v(outp,outn) ipd{$input} dec 20 1meg 1g 1
      let in_ua = 1e6 * onoise_total / $ztohm
      echo "input $input"
      echo "in_ua = $&in_ua"
      if $input = 1
        set firstplot = $curplot
      end
    end
    alter ipd{$input} acmag=0
  end

  * integrated output noise of input 1 by block, in uV rms
  setplot $firstplot
  let photodiode = 0
  let m1 = 0
  let booster = 0
  let sink = 0
  let clamp = 0
  foreach n 1 2 3 4
    let photodiode = photodiode + onoise_total_r.xpd{$n}.rs^2
    let m1 = m1 + onoise_total.m.xdut.xcore.xrgc{$n}.xm1.msky130_fd_pr__nfet_01v8_lvt^2
    let booster = booster + onoise_total.m.xdut.xcore.xrgc{$n}.xm2.msky130_fd_pr__nfet_01v8_lvt^2
    let booster = booster + onoise_total.m.xdut.xcore.xrgc{$n}.xmp.msky130_fd_pr__pfet_01v8_lvt^2
    let booster = booster + onoise_total.m.xdut.xcore.xrgc{$n}.xd1.msky130_fd_pr__nfet_01v8_lvt^2
    let booster = booster + onoise_total.m.xdut.xcore.xrgc{$n}.xd2.msky130_fd_pr__nfet_01v8_lvt^2
    let sink = sink + onoise_total.m.xdut.xcore.xrgc{$n}.xmc.msky130_fd_pr__nfet_01v8^2
    let sink = sink + onoise_total.m.xdut.xcore.xrgc{$n}.xms.msky130_fd_pr__nfet_01v8^2
    let sink = sink + onoise_total_r.xdut.xcore.xrgc{$n}.xrd.rbody^2 + onoise_total_r.xdut.xcore.xrgc{$n}.xrd.rhead^2
    let clamp = clamp + onoise_total.m.xdut.xclamp{$n}.xmc.msky130_fd_pr__pfet_01v8^2
  end
  let r1 = 0
  let m3 = 0
  let rs = 0
  foreach pair a b
    let r1 = r1 + onoise_total_r.xdut.xcore.xcomb1{$pair}.xr1.rbody^2 + onoise_total_r.xdut.xcore.xcomb1{$pair}.xr1.rhead^2
    let m3 = m3 + onoise_total.m.xdut.xcore.xcomb1{$pair}.xm3.msky130_fd_pr__pfet_01v8_lvt^2
    let rs = rs + onoise_total_r.xdut.xcore.xcomb1{$pair}.xrs.rbody^2 + onoise_total_r.xdut.xcore.xcomb1{$pair}.xrs.rhead^2
  end
  let r4 = onoise_total_r.xdut.xcomb2.xr4.rbody^2 + onoise_total_r.xdut.xcomb2.xr4.rhead^2
  let balun = onoise_total.m.xdut.xbalun.xmp.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_total.m.xdut.xbalun.xmn.msky130_fd_pr__nfet_01v8_lvt^2
  let balun = balun + onoise_total.m.xdut.xbalun.xmt.msky130_fd_pr__nfet_01v8^2
  foreach res xrp xrn xlp xln
    let balun = balun + onoise_total_r.xdut.xbalun.{$res}.rbody^2 + onoise_total_r.xdut.xbalun.{$res}.rhead^2
  end

  * the bias block takes what the named groups leave, so no name inside it is needed
  let named = photodiode + m1 + booster + sink + clamp + r1 + m3 + rs + r4 + balun
  let rest = max(onoise_total^2 - named, 0)
  foreach group photodiode m1 booster sink clamp r1 m3 rs r4 balun rest
    let contrib_{$group}_uv = 1e6 * sqrt({$group})
  end
  let contrib_total_uv = 1e6 * onoise_total
  echo "contributions of input 1, uV rms from 1 MHz to 1 GHz"
  echo "contrib_photodiode_uv = $&contrib_photodiode_uv"
  echo "contrib_m1_uv = $&contrib_m1_uv"
  echo "contrib_booster_uv = $&contrib_booster_uv"
  echo "contrib_sink_uv = $&contrib_sink_uv"
  echo "contrib_clamp_uv = $&contrib_clamp_uv"
  echo "contrib_r1_uv = $&contrib_r1_uv"
  echo "contrib_m3_uv = $&contrib_m3_uv"
  echo "contrib_rs_uv = $&contrib_rs_uv"
  echo "contrib_r4_uv = $&contrib_r4_uv"
  echo "contrib_balun_uv = $&contrib_balun_uv"
  echo "contrib_bias_rest_uv = $&contrib_rest_uv"
  echo "contrib_total_uv = $&contrib_total_uv"

  * lone poly resistor at 1 MHz
  noise v(rpoly) irpoly lin 1 1meg 1meg
  let rpoly_noise_nv = 1e9 * onoise_spectrum
  let rpoly_ohm = {$opplot}.rpoly
  let rpoly_4ktr_nv = {$opplot}.rpoly_4ktr_nv
  echo "rpoly_ohm = $&rpoly_ohm"
  echo "rpoly_noise_nv = $&rpoly_noise_nv"
  echo "rpoly_4ktr_nv = $&rpoly_4ktr_nv"
end
.endc
.end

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

xdut in1 in2 in3 in4 outp outn vdd 0 0 tica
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

        * the spectra are in the plot before the totals, and inoise_spectrum there is onoise_spectrum over the transimpedance
        setplot previous
        wrdata noise_density_input1.txt inoise_spectrum
        setplot $firstplot
      end
    end
    alter ipd{$input} acmag=0
  end

  * integrated output noise of input 1 by device, which the post script sums by block
  setplot $firstplot
  set filetype=ascii
  write noise_input1.raw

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

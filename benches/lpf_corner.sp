* low-pass corner: the -3 dB frequency from sum to ref of the filter alone, its bottom plate at ac ground
* unloaded, because the balun's gate at ref adds about 3 % to the 8 pF, which only lowers the corner
vin in 0 dc {vdd*32/49} ac 1
vbot bot 0 dc {vdd*9/14}
xdut in out bot 0 lpf

.control
ac dec 100 100 100meg
let gain_db = db(v(out))
meas ac corner when gain_db=-3 fall=1
let corner_khz = corner / 1e3
echo "corner_khz = $&corner_khz"
.endc
.end

.subckt lpf in out bot vss

* 1 mohm and 8 pF give 8 us, 20 kHz at tt and under 100 kHz at every corner
* the bottom plate's own filter cap sits in series during an overload, so the cap is kept small against it
xr in out vss sky130_fd_pr__res_high_po w=0.35 l=1009.8 ; 1 mohm, at the least width, so that the charge its own capacitance takes from a pulse reaches ref within about 35 ns
xc out bot sky130_fd_pr__cap_mim_m3_1 w=63 l=63 ; 8 pF, its bottom plate on the bias block's copy of the ripple that the replica loop puts on sum
.ends lpf

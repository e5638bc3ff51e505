.subckt comb1 x iout pcas vdd vss

* summing node
* r1 and rs are built from the same units as their replicas in the bias block, two in series by two in parallel,
* because a res_high_po carries a head resistance at each device and a split of other units would move x
xr1a vdd r1a vdd sky130_fd_pr__res_high_po w=2 l=5.53 ; four units of 1.1 kohm give 1.1 kohm, the first gain
xr1b r1a x vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1c vdd r1c vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1d r1c x vdd sky130_fd_pr__res_high_po w=2 l=5.53

* transconductor
xm3 d3 x src vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=0.35 nf=24 ad=36.3 as=36.3 pd=257 ps=257 ; wide for a low vsg at 0.45 mA, which keeps x above 0.8 V at ss_cold
xrsa vdd rsa vdd sky130_fd_pr__res_high_po w=4 l=1.15 ; four units of 200 ohm, degeneration for linearity
xrsb rsa src vdd sky130_fd_pr__res_high_po w=4 l=1.15
xrsc vdd rsc vdd sky130_fd_pr__res_high_po w=4 l=1.15
xrsd rsc src vdd sky130_fd_pr__res_high_po w=4 l=1.15
xcs src vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1.0 pF: a zero near 800 MHz against the poles of x and sum, and src lags a ripple on vdd as x does

* cascode
* it holds m3's drain a fixed step under its source, so m3's current no longer follows vdd against sum
xmc3 iout pcas d3 vdd sky130_fd_pr__pfet_01v8 w=160 l=0.35 nf=16 ad=24.7 as=24.7 pd=175 ps=175 ; regular vt, since its gate level is free: gm ro of 19 to 31 against 4 to 6 for lvt at this length
.ends comb1

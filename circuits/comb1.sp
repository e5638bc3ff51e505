.subckt comb1 x iout vdd

* summing node
* r1 and rs are built from the same units as their replicas in the bias block, two in series by two in parallel,
* because a res_high_po carries a head resistance at each device and a split of other units would move x
xr1a vdd r1a vdd sky130_fd_pr__res_high_po w=2 l=5.53 ; four units of 1.1 kohm give 1.1 kohm, the first gain
xr1b r1a x vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1c vdd r1c vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1d r1c x vdd sky130_fd_pr__res_high_po w=2 l=5.53

* transconductor
xm3 iout x src vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.35 nf=16 ad=24.6 as=24.6 pd=175 ps=175 ; wide for a low vsg, which keeps x at 0.85 V at ss_cold
xrsa vdd rsa vdd sky130_fd_pr__res_high_po w=4 l=2.0 ; four units of 270 ohm, degeneration for linearity
xrsb rsa src vdd sky130_fd_pr__res_high_po w=4 l=2.0
xrsc vdd rsc vdd sky130_fd_pr__res_high_po w=4 l=2.0
xrsd rsc src vdd sky130_fd_pr__res_high_po w=4 l=2.0
.ends comb1

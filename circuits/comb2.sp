.subckt comb2 ia ib sum vkeep vdd vss

* summing node
rwa ia sum sky130_fd_pr__res_generic_m1 w=1 l=40 ; route from each first combiner
rwb ib sum sky130_fd_pr__res_generic_m1 w=1 l=40
xr4 sum vss vss sky130_fd_pr__res_high_po w=2 l=6.77 ; 1.3 kohm, the impedance that both m3 and r4 gave before the cascodes

* keeper
xmk vdd vkeep sum vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=3.62 as=3.62 pd=25.7 ps=25.7 ; off until sum falls 0.36 to 0.44 V, then holds it against both m3 cut off (1.2 mA)
.ends comb2

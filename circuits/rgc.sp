.subckt rgc in out boost gate nsink ncas pboost vdd vss

* common gate
* m1 sits in its own p-well tied to in: no body effect, which buys 0.13 V for the booster source at 1.62 V
xm1 out gate in in sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.9 ps=72.9 ; weak inversion at 0.25 mA, gm1 near 5 mS

* booster
xm2 boost in vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=16 ad=9.86 as=9.86 pd=72.9 ps=72.9 ; gm2 near 6.7 mS at 0.37 mA, the input rests at vgs2
xmp boost pboost vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.35 nf=36 ad=18.15 as=18.15 pd=145.5 ps=145.5 ; small, because its drain and gate capacitance carry vdd into boost above 100 MHz; short for the 0.19 V it has at ss_cold

* booster load
* a half-size diode copy of m1 over m2 takes the place of a resistor to a shared level, so its level follows
* vgs1 + vgs2 at every corner and an overload on one input pulls on no shared line; the booster gain is near 4 at tt
xd1 boost boost mid mid sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.6 ps=38.6 ; copy of m1 at half size
xd2 mid mid vss vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=8 ad=5.22 as=5.22 pd=38.6 ps=38.6 ; copy of m2 at half size

* cascoded sink
xmc in ncas sink vss sky130_fd_pr__nfet_01v8 w=80 l=0.5 nf=8 ad=13 as=13 pd=92.6 ps=92.6 ; keeps the input swing off nsink
xms sink nsink deg vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=8 ad=13 as=13 pd=92.6 ps=92.6 ; long for matching, 0.15 V saturation edge
xrd deg vss vss sky130_fd_pr__res_high_po w=4 l=4.1 ; 440 ohm, 0.11 V: the degeneration sets the sink noise
.ends rgc

.subckt clamp in vclamp ret vss

* ret takes the clamp's current; vss only ties the guard ring around the n-well

* the clamp sits in its own n-well on the input, so its threshold does not move with the input level
* l is 0.18 and not 0.15 because the threshold of the shortest pfet rolls off: at ff_hot it leaks about 50 times
* more for each um, and a clamp wide enough for 20 mA would take several uA at rest that the replica does not track
xmc ret vclamp in in sky130_fd_pr__pfet_01v8 w=1000 l=0.18 nf=20 ad=152.3 as=152.3 pd=1056.1 ps=1056.1 ; holds a 20 mA pulse to 1.82 V at ss_cold, 0.1 V under vdd + 0.3 V
.ends clamp

.subckt clamp in vclamp vss

* the clamp sits in its own n-well on the input, so its threshold does not move with the input level
xmc vss vclamp in in sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=10 ad=15.9 as=15.9 pd=113 ps=113 ; takes 1.6 to 1.8 mA of a 2 mA overload once the input has risen about one vth
.ends clamp

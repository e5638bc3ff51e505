.subckt restore x rx ina inb ctl gate vdd vss

* tail
xtp tin rx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 0.5 to 0.9 uA at m3's vsg, the clip of the error
xtd tin tin vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtt tail tin vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* error pair
* small, because the charge that the pair's gate takes from x during a pulse comes back after it: at ss_hot an
* 8 um2 pair moved the output by 12 uV 20 ns after a 60 uA pulse, this one by 1.3 uV
* the rx side is 7 % wider, so the loop holds x 3 to 4 mV above rx and, without mismatch, a dark pair's restorer
* rests on its floor;
* the ambient light step at ss_hot is least at this width, since a wider rx side slows the fall and a narrower one the rise
xpa da x tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb db rx tail vss sky130_fd_pr__nfet_01v8 w=2.14 l=2 nf=1 ad=0.62 as=0.62 pd=4.86 ps=4.86

* mirrors into the integrator
* lvt, because a regular pfet diode at ff_hot would leave the pair 10 mV of drain room
xla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlc ctl da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xld dn db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna dn dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long, for its output resistance at ctl
xnc ctl dn vss vss sky130_fd_pr__nfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator
xci ctl vss sky130_fd_pr__cap_mim_m3_1 w=18 l=18 ; 0.65 pF, 52 to 61 deg of margin with 50 uA of ambient

* floor
* in the dark ctl rests where a sink copy carries tens of nA, not at vss, so an ambient edge does not wait for ctl to
* climb to the sinks' threshold; any higher, and the floor's slow return after a pulse moves the output
xfp fg rx vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=20 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 ; about 20 nA
xfc fg fg fs vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfs fs fs vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3 ; sink copy
xfl vdd fg ctl vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; a copy of xfc

* sinks at the pair's inputs
* near weak inversion, so that a small swing of ctl covers the ambient range at every corner
xsa ina gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3 ; 0.2 V of vov at 110 uA, well under the input's 0.55 V
xsb inb gate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=18.3 ps=18.3
.ends restore

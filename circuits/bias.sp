.subckt bias vdd vss nsink ncas pboost pcas ntail vkeep vclamp lpfb rx loopa loopb refa refb rsrc ngate rin rsink rdeg

* rsrc, ngate and the replica's rin, rsink and rdeg are ports only for benches to read

* constant-gm reference, 10 uA
* refa and refb break the reference loop at the pfet gate line, joined at the top level
xmr1 ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit device
xmr2 refa ngate rsrc vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 ; four units
xrb rsrc vss vss sky130_fd_pr__res_high_po w=1 l=25.9 ; 8.8 kohm sets gm of the unit device
xmp1 ngate refb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; long, the unit of every pfet mirror
xmp2 refa refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; same as xmp1

* start-up
* while ngate is low, xsi pulls current out of the pfet gate line; once the reference runs, xsn holds xsi off
xsp kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; weak pull-up, about 1 uA
xsn kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; far stronger than xsp once ngate is up
xsi refa kick ngate vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; small, a few uA are enough to start

* mirrors from the reference
xmpa ntd refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4 ; 40 uA into the tail diode
xmta ntd ntd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9 ; tail copy at 1/10
xmna pbd ntd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=3.48 as=3.48 pd=24.9 ps=24.9 ; 40 uA out of the booster diode
xmpb pbd pbd vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=3 ad=1.81 as=1.81 pd=14.3 ps=14.3 ; booster source copy at 1/12
xmnc vcd ntd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA out of the clamp copy
xmpk vkd refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.1 uA for the keeper copy

* cascode gate
* a sink copy on the sink gate feeds the cascode copy, so the cascode's vgs and the room under it follow the sink current
xmcs cmir loopb cdeg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; sink at 1/10
xrcs cdeg vss vss sky130_fd_pr__res_high_po w=1 l=12.8 ; degeneration at 1/10, 4.4 kohm
xmcm cmir cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4 ; a tenth of the sink current, 28 uA at tt, wide so that xmcp stays saturated at ss_cold
xmcp ncd cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=2 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4
xmcd ncd ncd cfoot vss sky130_fd_pr__nfet_01v8 w=1.5 l=1 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 ; sink copy at 1/5.3 of its w/l: its vgs of vth + 2.3 vov splits the room between sink and cascode at the ff hot and sf corners
xrc cfoot vss vss sky130_fd_pr__res_high_po w=1 l=12.8 ; degeneration at 1/10

* supply divider, 14 units of 10 kohm
xd1 vdd d13 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd2 d13 d12 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd3 d12 d11 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd4 d11 d10 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd5 d10 d9 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd6 d9 d8 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd7 d8 d7 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd8 d7 d6 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd9 d6 d5 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd10 d5 d4 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd11 d4 d3 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd12 d3 d2 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd13 d2 d1 vss sky130_fd_pr__res_high_po w=1 l=29.6
xd14 d1 vss vss sky130_fd_pr__res_high_po w=1 l=29.6

* replica of one buffer input at 1/4
xmsr rsink loopb rdeg vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9 ; sink copy
xmcr rin ncas rsink vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=4.35 as=4.35 pd=30.9 ps=30.9 ; cascode copy
xrd1 rdeg rdeg2 vss sky130_fd_pr__res_high_po w=4 l=4.1 ; degeneration copy, four units
xrd2 rdeg2 rdeg3 vss sky130_fd_pr__res_high_po w=4 l=4.1
xrd3 rdeg3 rdeg4 vss sky130_fd_pr__res_high_po w=4 l=4.1
xrd4 rdeg4 vss vss sky130_fd_pr__res_high_po w=4 l=4.1
xm1r rx rgate rin rin sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.9 as=2.9 pd=21.4 ps=21.4 ; m1 copy, own p-well
xd1r rgate rgate rmid rmid sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9 ; booster load copy
xd2r rmid rmid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 ad=1.74 as=1.74 pd=12.9 ps=12.9
xmsp rgate pbd vdd vdd sky130_fd_pr__pfet_01v8 w=6.67 l=0.35 nf=2 ad=1.45 as=1.45 pd=9.82 ps=9.82 ; a quarter of the booster load current, 28 uA
xmrc vss vclamp rin rin sky130_fd_pr__pfet_01v8 w=250 l=0.18 nf=25 ad=37.7 as=37.7 pd=267.5 ps=267.5 ; clamp at 1/4, so the replica sees what a clamp takes at rest

* replica of the first combiner: 8 units of r1 for a quarter of twice the current
xr1r1 vdd r1n1 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r2 r1n1 r1n2 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r3 r1n2 r1n3 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r4 r1n3 r1n4 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r5 r1n4 r1n5 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r6 r1n5 r1n6 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r7 r1n6 r1n7 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r8 r1n7 rx vdd sky130_fd_pr__res_high_po w=2 l=5.53
xrs1 vdd rs1 vdd sky130_fd_pr__res_high_po w=4 l=1.15 ; source resistor copy, four units
xrs2 rs1 rs2 vdd sky130_fd_pr__res_high_po w=4 l=1.15
xrs3 rs2 rs3 vdd sky130_fd_pr__res_high_po w=4 l=1.15
xrs4 rs3 rsrc3 vdd sky130_fd_pr__res_high_po w=4 l=1.15
xm3r r3d rx rsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=10.2 as=10.2 pd=72.0 ps=72.0 ; m3 copy at 1/4
xc3r rsum pcas r3d vdd sky130_fd_pr__pfet_01v8 w=40 l=0.35 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4 ; cascode copy at 1/4

* replica of r4: 8 units for a quarter of half the current, tapped at 7/8
xr4r1 rsum rtap vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r2 rtap r4n2 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r3 r4n2 r4n3 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r4 r4n3 r4n4 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r5 r4n4 r4n5 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r6 r4n5 r4n6 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r7 r4n6 r4n7 vss sky130_fd_pr__res_high_po w=2 l=6.77
xr4r8 r4n7 vss vss sky130_fd_pr__res_high_po w=2 l=6.77

* error amplifier: 7/8 of the replica sum against 8/14 of vdd, so sum rests at 32/49 of vdd
xmot otail ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 5 uA tail, which sets the loop's crossover
xmoa oa d8 otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; nfet pair, inputs near 0.57 vdd
xmob loopa rtap otail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xmla oa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87 ; long mirror for a low offset
xmlb loopa oa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=2 ad=0.87 as=0.87 pd=6.87 ps=6.87
xcc vss loopb vss vss sky130_fd_pr__nfet_01v8 w=36 l=16.36 nf=2 ad=7.83 as=7.83 pd=54.87 ps=54.87 ; 5 pF with its mim, dominant pole of the replica loop
xccm loopb vss sky130_fd_pr__cap_mim_m3_1 w=31 l=16

* keeper gate: 6/14 of vdd plus the vgs of a keeper copy
xmkd vkd vkd d6 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper at 1/20, so the keeper takes about 2 uA when sum reaches d6

* clamp gate: a clamp copy at 1/100 with 10 uA, its source one follower vsg above the replica input
* the follower is a pfet_01v8 like the clamps, so a clamp at rest sits near zero vsg at every corner and turns on once
* its input rises by about one vth; the follower's gate draws nothing from the replica
xmpt ctop refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 20 uA, 10 uA of it for the follower
xmpf vss rin ctop ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower at the copy's density
xmcl vcd vcd ctop ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; own n-well like the clamps

* m3 cascode gate: a cascode copy at its own density, hung from a tap of vdd
* the loop holds i3 rs at a fixed share of vdd (32/49 rs / 2 r4), and m3 needs about the same room at every
* corner, so a divider gives both, 0.05 and 0.15 of vdd, and follows vdd as m3's source does
xrt vdd pbs vss sky130_fd_pr__res_high_po w=1 l=23.2 ; 7.9 kohm over 40 kohm, 0.20 of vdd
xrtb pbs vss vss sky130_fd_pr__res_high_po w=1 l=97.7
xnq3 pck ntd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 4 uA, cascoded so that it does not follow pcd
xnk3 pcd ncas pck vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc pcd pcd pbs vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.35 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 ; cascode copy at its density

* filters, 300 kohm and about 10 pF for 53 kHz, on every line that leaves the block
* each capacitor is a mos gate with a mim stacked over it, in long fingers, because the whole circuit simulates every
* finger as a device of its own; every line sits past its gate's threshold at every corner, and at ss_cold the gates
* give 6.6 pF (pboost, vclamp) to 8.2 pF (nsink), so with the mims the filters hold 8.7 to 10.3 pF, 51 to 61 kHz
* ntail and vclamp sit only 0.5 to 0.75 V over vss, so their gates are lvt
xft ntd ntail vss sky130_fd_pr__res_high_po w=0.5 l=461
xct vss ntail vss vss sky130_fd_pr__nfet_01v8_lvt w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xctm ntail vss sky130_fd_pr__cap_mim_m3_1 w=64 l=16
xfs loopb nsink vss sky130_fd_pr__res_high_po w=0.5 l=461
xcs vss nsink vss vss sky130_fd_pr__nfet_01v8 w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xcsm nsink vss sky130_fd_pr__cap_mim_m3_1 w=64 l=16
xfc ncd ncas vss sky130_fd_pr__res_high_po w=0.5 l=461
xcf vss ncas vss vss sky130_fd_pr__nfet_01v8 w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xcfm ncas vss sky130_fd_pr__cap_mim_m3_1 w=64 l=16
xfp pbd pboost vss sky130_fd_pr__res_high_po w=0.5 l=461
xcp vdd pboost vdd vdd sky130_fd_pr__pfet_01v8 w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xcpm pboost vdd sky130_fd_pr__cap_mim_m3_1 w=64 l=16
xfq pcd pcas vss sky130_fd_pr__res_high_po w=0.5 l=4610 ; 3 mohm: the 0.15 of vdd that m3 is given follows vdd, and must not reach pcas above 5 khz
xcq pcas vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70 ; 10 pF, drawn over its own resistor, which is as large
xfk vkd vkeep vss sky130_fd_pr__res_high_po w=0.5 l=461
xck vss vkeep vss vss sky130_fd_pr__nfet_01v8 w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xckm vkeep vss sky130_fd_pr__cap_mim_m3_1 w=64 l=16
xfl vcd vclamp vss sky130_fd_pr__res_high_po w=0.5 l=461
xcl vss vclamp vss vss sky130_fd_pr__nfet_01v8_lvt w=68 l=16.36 nf=4 ad=12.3 as=12.3 pd=86.45 ps=86.45
xclm vclamp vss sky130_fd_pr__cap_mim_m3_1 w=64 l=16

* bottom plate of the low-pass
* the loop holds sum at 32/49 of vdd, so up to its own bandwidth sum carries that share of a ripple on vdd through
* the nsink filter; the low-pass cap sees 9/14 through a matched filter, so the balun does not
xfb d9 lpfb vss sky130_fd_pr__res_high_po w=0.5 l=380 ; 250 kohm, set in the psrr bench so that this node, with the low-pass cap on it, follows as nsink does
xcb vss lpfb vss vss sky130_fd_pr__nfet_01v8 w=80 l=16.36 nf=4 ad=14.5 as=14.5 pd=101.45 ps=101.45 ; 12 pF with its mim
xcbm lpfb vss sky130_fd_pr__cap_mim_m3_1 w=64 l=19
.ends bias

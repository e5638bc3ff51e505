.subckt bias vdd vss nsink ncas pboost ntail vkeep vclamp loopa loopb refa refb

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
xmpb pbd pbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; booster source copy at 1/12
xmnc vcd ntd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 10 uA out of the clamp copy
xmpo otail refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; 10 uA error amplifier tail
xmpk vkd refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 0.1 uA for the keeper copy

* cascode gate
* a sink copy on the sink gate feeds the cascode copy, so the cascode's vgs and the room under it follow the sink current
xmcs cmir loopb cdeg vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 ; sink at 1/10
xrcs cdeg vss vss sky130_fd_pr__res_high_po w=1 l=12.8 ; degeneration at 1/10, 4.4 kohm
xmcm cmir cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6 ; a tenth of the sink current, 25 uA at tt
xmcp ncd cmir vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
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
xmsp rgate pbd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5.2 l=0.35 nf=1 ad=1.51 as=1.51 pd=11.0 ps=11.0 ; a quarter of the booster load current, 28 uA
xmrc vss vclamp rin rin sky130_fd_pr__pfet_01v8 w=25 l=0.15 nf=3 ad=4.18 as=4.18 pd=29.8 ps=29.8 ; clamp at 1/4, so the replica sees what a clamp takes at rest

* replica of the first combiner: 8 units of r1 for a quarter of twice the current
xr1r1 vdd r1n1 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r2 r1n1 r1n2 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r3 r1n2 r1n3 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r4 r1n3 r1n4 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r5 r1n4 r1n5 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r6 r1n5 r1n6 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r7 r1n6 r1n7 vdd sky130_fd_pr__res_high_po w=2 l=5.53
xr1r8 r1n7 rx vdd sky130_fd_pr__res_high_po w=2 l=5.53
xrs1 vdd rs1 vdd sky130_fd_pr__res_high_po w=4 l=2.0 ; source resistor copy, four units
xrs2 rs1 rs2 vdd sky130_fd_pr__res_high_po w=4 l=2.0
xrs3 rs2 rs3 vdd sky130_fd_pr__res_high_po w=4 l=2.0
xrs4 rs3 rsrc3 vdd sky130_fd_pr__res_high_po w=4 l=2.0
xm3r rsum rx rsrc3 vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 nf=4 ad=7.25 as=7.25 pd=51.4 ps=51.4 ; m3 copy at 1/4

* replica of r4: 8 units for a quarter of half the current, tapped at half
xr4r1 rsum r4n1 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r2 r4n1 r4n2 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r3 r4n2 r4n3 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r4 r4n3 rhalf vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r5 rhalf r4n5 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r6 r4n5 r4n6 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r7 r4n6 r4n7 vss sky130_fd_pr__res_high_po w=2 l=12.3
xr4r8 r4n7 vss vss sky130_fd_pr__res_high_po w=2 l=12.3

* error amplifier: half the replica sum against 5/14 of vdd
xmoa oa d5 otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; pfet pair, inputs near 0.36 vdd
xmob loopa rhalf otail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long mirror for a low offset
xmlb loopa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcc loopb vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 ; 5 pF, dominant pole of the replica loop

* keeper gate: 7/14 of vdd plus the vgs of a keeper copy
xmkd vkd vkd d7 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; keeper at 1/10, so the keeper takes about 1 uA when sum reaches d7

* clamp gate: a clamp copy at 1/100 with 10 uA, its source one follower vsg above the replica input
* the follower is a pfet_01v8 like the clamps, so a clamp at rest sits near zero vsg at every corner and turns on once
* its input rises by about one vth; the follower's gate draws nothing from the replica
xmpt ctop refa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=2.9 pd=22.9 ps=22.9 ; 20 uA, 10 uA of it for the follower
xmpf vss rin ctop ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; follower at the copy's density
xmcl vcd vcd ctop ctop sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; own n-well like the clamps

* filters, 300 kohm and 10 pF for 53 kHz, on every line that leaves the block
xft ntd ntail vss sky130_fd_pr__res_high_po w=0.5 l=461
xct ntail vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfs loopb nsink vss sky130_fd_pr__res_high_po w=0.5 l=461
xcs nsink vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfc ncd ncas vss sky130_fd_pr__res_high_po w=0.5 l=461
xcf ncas vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfp pbd pboost vss sky130_fd_pr__res_high_po w=0.5 l=461
xcp pboost vdd sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfk vkd vkeep vss sky130_fd_pr__res_high_po w=0.5 l=461
xck vkeep vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xfl vcd vclamp vss sky130_fd_pr__res_high_po w=0.5 l=461
xcl vclamp vss sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* wire load
cwr refa vdd 30f ; estimate: reference gate line to seven mirrors
cwt ntd vss 20f ; estimate
cwl loopb vss 20f ; estimate
.ends bias

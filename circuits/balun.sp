.subckt balun inp inn outp outn ntail vdd vss

* outp is the drain of the device that inp drives, so light makes outp rise
xmp outp inp sp vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=13 as=13 pd=92.6 ps=92.6 ; 40 um2, the pair sets the offset
xmn outn inn sn vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.5 nf=8 ad=13 as=13 pd=92.6 ps=92.6

* degeneration and tail
xrp sp tail vss sky130_fd_pr__res_high_po w=12 l=15.7 ; 460 ohm keeps the pair linear over 0.2 V, 12 um wide because its mismatch set the offset
xrn sn tail vss sky130_fd_pr__res_high_po w=12 l=15.7
xmt tail ntail vss vss sky130_fd_pr__nfet_01v8 w=176 l=0.5 nf=16 ad=27.1 as=27.1 pd=192 ps=192 ; 0.44 mA, for room at high resistors and -40 C, wide for a low saturation edge

* loads
xlp vdd outp vss sky130_fd_pr__res_high_po w=6 l=33.8 ; 1.9 kohm, 6 um wide for 0.5 % matching
xln vdd outn vss sky130_fd_pr__res_high_po w=6 l=33.8
.ends balun

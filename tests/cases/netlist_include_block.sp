.include netlist_good.sp

.subckt netlist_include_block in1 in2 out1 out2 vdd vss
xleft in1 out1 vdd vss netlist_good
xright in2 out2 vdd vss netlist_good
.ends netlist_include_block

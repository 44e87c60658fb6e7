* prim_rail, sky130

.subckt prim_rail G VDD VSS
X1 VDD G VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.5
.ends

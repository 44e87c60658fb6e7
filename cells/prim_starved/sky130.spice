* prim_starved, sky130

.subckt prim_starved IN OUT VP VDD VSS
XM5 Y VP VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
XM6 OUT IN Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XM7 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
.ends

* prim_moscap_p, sky130

.subckt prim_moscap_p G VDD VSS
XC1 VDD G VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=3.0
.ends

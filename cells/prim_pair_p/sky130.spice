* prim_pair_p, sky130

.subckt prim_pair_p GA GB DA DB S VDD VSS
XA1 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XA2 DA GA S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XB1 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
XB2 DB GB S VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.5
.ends

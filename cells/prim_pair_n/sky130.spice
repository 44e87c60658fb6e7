* prim_pair_n, sky130

.subckt prim_pair_n GA GB DA DB S VSS
XA1 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XA2 DA GA S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB1 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
XB2 DB GB S VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.5
.ends

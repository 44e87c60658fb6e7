* prim_moscap_n, sky130

.subckt prim_moscap_n G SD VSS
XC1 SD G SD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0
XC2 SD G SD VSS sky130_fd_pr__nfet_01v8 w=2.0 l=2.0
.ends

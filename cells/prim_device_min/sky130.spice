* prim_device_min, sky130

.subckt prim_device_min G D S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends

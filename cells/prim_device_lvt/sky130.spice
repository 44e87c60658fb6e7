* prim_device_lvt, sky130

.subckt prim_device_lvt G D S VSS
X1 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
X2 D G S VSS sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15
.ends

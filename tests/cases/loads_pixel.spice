* a two-device pixel for the load tests
.subckt aqr_pixel VA VHOLD RSTN OUT VDD VSS
XM3 VA SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15
XINV1_N SENSE VA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3.0 l=0.15
XNAND1_PA RESET DLYB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
.ends

* prim_moscap_p, sg13g2

.subckt prim_moscap_p G VDD VSS
XC1 VDD G VDD VDD sg13_lv_pmos w=2.5u l=2.5u
.ends

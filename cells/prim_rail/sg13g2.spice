* prim_rail, sg13g2

.subckt prim_rail G VDD VSS
X1 VDD G VSS VSS sg13_lv_nmos w=1.0u l=0.5u
.ends

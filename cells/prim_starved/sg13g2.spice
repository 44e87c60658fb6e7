* prim_starved, sg13g2

.subckt prim_starved IN OUT VP VDD VSS
XM5 Y VP VDD VDD sg13_lv_pmos w=1.5u l=2.0u
XM6 OUT IN Y VDD sg13_lv_pmos w=0.30u l=0.13u
XM7 OUT IN VSS VSS sg13_lv_nmos w=1.0u l=0.13u
.ends

* prim_device_lvt, sg13g2

.subckt prim_device_lvt G D S VSS
X1 D G S VSS sg13_lv_nmos w=1.0u l=0.15u
X2 D G S VSS sg13_lv_nmos w=1.0u l=0.15u
.ends

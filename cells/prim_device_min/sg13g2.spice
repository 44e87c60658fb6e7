* prim_device_min, sg13g2

.subckt prim_device_min G D S VSS
X1 D G S VSS sg13_lv_nmos w=0.30u l=0.13u
.ends

* prim_moscap_n, sg13g2

.subckt prim_moscap_n G SD VSS
XC1 SD G SD VSS sg13_lv_nmos w=2.0u l=2.0u
XC2 SD G SD VSS sg13_lv_nmos w=2.0u l=2.0u
.ends

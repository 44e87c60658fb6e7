* prim_pair_n, sg13g2

.subckt prim_pair_n GA GB DA DB S VSS
XA1 DA GA S VSS sg13_lv_nmos w=2.0u l=0.5u
XA2 DA GA S VSS sg13_lv_nmos w=2.0u l=0.5u
XB1 DB GB S VSS sg13_lv_nmos w=2.0u l=0.5u
XB2 DB GB S VSS sg13_lv_nmos w=2.0u l=0.5u
.ends

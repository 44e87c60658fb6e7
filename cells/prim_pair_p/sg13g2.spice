* prim_pair_p, sg13g2

.subckt prim_pair_p GA GB DA DB S VDD VSS
XA1 DA GA S VDD sg13_lv_pmos w=2.0u l=0.5u
XA2 DA GA S VDD sg13_lv_pmos w=2.0u l=0.5u
XB1 DB GB S VDD sg13_lv_pmos w=2.0u l=0.5u
XB2 DB GB S VDD sg13_lv_pmos w=2.0u l=0.5u
.ends

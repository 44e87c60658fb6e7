* aqr_pixel, sg13g2

.subckt aqr_pixel VA VHOLD RSTN OUT VDD VSS
* SENSE AND QUENCH
XM1 VA VA X VSS sg13_lv_nmos w=0.5u l=0.26u ng=1
XM2 X SENSE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3 VA SENSE VDD VDD sg13_lv_pmos w=2.0u l=0.13u ng=1
XM4 VA RESET VSS VSS sg13_lv_nmos w=6.0u l=0.13u ng=2
* The keeper holds A at VSS between events against the leakage of M3, which the diode M1 cannot sink.
XM11 VA SENSE VSS VSS sg13_lv_nmos w=0.30u l=1.0u ng=1

* STARVED INVERTER
XM5 Y VHOLD VDD VDD sg13_lv_pmos w=1.5u l=2.0u ng=1
XM6 DLY SENSE Y VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XM7 DLY SENSE VSS VSS sg13_lv_nmos w=0.30u l=1.0u ng=1
XM8 VDD DLY VDD VDD sg13_lv_pmos w=2.5u l=2.5u ng=1

* REGENERATIVE PULL-UP ON DLY
XM9 Z DLYB VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1
XM10 DLY SENSE Z VDD sg13_lv_pmos w=4.0u l=0.13u ng=1

* INV1, SENSE = NOT A
XINV1_P SENSE VA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XINV1_N SENSE VA VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2

* INV2, OUT = NOT SENSE
XINV2_P OUT SENSE VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XINV2_N OUT SENSE VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1

* INV3, DLYB = NOT DLY
XINV3_P DLYB DLY VDD VDD sg13_lv_pmos w=0.30u l=1.0u ng=1
XINV3_N DLYB DLY VSS VSS sg13_lv_nmos w=0.30u l=1.0u ng=1

* NAND1, RESET = NOT (DLYB AND RSTN)
XNAND1_PA RESET DLYB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XNAND1_PB RESET RSTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XNAND1_NA RESET DLYB W VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XNAND1_NB W RSTN VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
.ends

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
XM7 DLY SENSE VSS VSS sg13_lv_nmos w=1.0u l=0.13u ng=1
XM8 VDD DLY VDD VDD sg13_lv_pmos w=2.5u l=2.5u ng=1

* REGENERATIVE PULL-UP ON DLY
* M9 sits at DLY, so no charge of Z reaches DLY as the ramp starts, and M15 returns Z to VDD once DLY is low.
XM9 DLY DLYB Z VDD sg13_lv_pmos w=4.0u l=0.13u ng=1
XM10 Z SENSE VDD VDD sg13_lv_pmos w=4.0u l=0.13u ng=1
XM15 Z DLY VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1

* RESET PULL-UP ON SENSE
* On while DLYB or RSTN is low and A has fallen below VDD less a PMOS threshold; at rest DLYB and RSTN hold it off.
* M13, gated by A, sits at VDD, so its channel couples A to U and not to SENSE while A rises.
XM12 SENSE DLYB U VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM14 SENSE RSTN U VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XM13 U VA VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1

* INV1, SENSE = NOT A
XINV1_P SENSE VA VDD VDD sg13_lv_pmos w=0.30u l=0.13u ng=1
XINV1_N SENSE VA VSS VSS sg13_lv_nmos w=5.0u l=0.13u ng=2

* INV2, OUT = NOT SENSE
XINV2_P OUT SENSE VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XINV2_N OUT SENSE VSS VSS sg13_lv_nmos w=0.75u l=0.13u ng=1

* INV3, DLYB = NOT DLY
XINV3_P DLYB DLY VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XINV3_N DLYB DLY VSS VSS sg13_lv_nmos w=0.30u l=1.0u ng=1

* NAND1, RESET = NOT (DLYB AND RSTN)
XNAND1_PA RESET DLYB VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XNAND1_PB RESET RSTN VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
* RSTN's device sits at RESET, so RESET falls sooner when RSTN rises during an avalanche.
XNAND1_NB RESET RSTN W VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
XNAND1_NA W DLYB VSS VSS sg13_lv_nmos w=3.0u l=0.13u ng=2
.ends

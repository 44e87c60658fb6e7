* aqr_pixel, sky130

.subckt aqr_pixel VA VHOLD RSTN OUT VDD VSS
* SENSE AND QUENCH
XM1 VA VA X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XM2 X SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XM3 VA SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 nf=2 ad=0.42 as=0.795 pd=3.56 ps=7.06
XM4 VA RESET VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=4 ad=0.84 as=1.215 pd=7.12 ps=10.62
* The keeper holds A at VSS between events against the leakage of M3, which the diode M1 cannot sink.
XM11 VA SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.7 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* STARVED INVERTER
XM5 Y VHOLD VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=3.0 nf=1 ad=1.193 as=1.193 pd=9.53 ps=9.53
XM6 DLY SENSE Y VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XM7 DLY SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XM8 VDD DLY VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=3.0 nf=1 ad=0.795 as=0.795 pd=6.53 ps=6.53

* REGENERATIVE PULL-UP ON DLY
* M9 sits at DLY, so no charge of Z reaches DLY as the ramp starts. Z follows DLY down while M7 discharges it
* through M9, and M15 returns it to VDD once DLY is low. Left at its old level, Z rose at the next ramp and
* coupled through 1.1 fF of extracted wiring into DLY, which cut every later dead time at I_30 by 0.4 ns.
XM9 DLY DLYB Z VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.53 as=0.53 pd=4.53 ps=4.53
XM10 Z SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XM15 Z DLY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* RESET PULL-UP ON SENSE
* On while DLYB or RSTN is low and A has fallen below VDD less a PMOS threshold; at rest DLYB and RSTN hold it off.
* M13, gated by A, sits at VDD, so its channel couples A to U and not to SENSE while A rises. M14 lets an RSTN pulse
* re-arm the pixel in its dead time, while DLYB is still high.
XM12 SENSE DLYB U VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.53 as=0.53 pd=4.53 ps=4.53
XM14 SENSE RSTN U VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.53 as=0.53 pd=4.53 ps=4.53
XM13 U VA VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 nf=1 ad=0.53 as=0.53 pd=4.53 ps=4.53

* INV1, SENSE = NOT A
XINV1_P SENSE VA VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37
XINV1_N SENSE VA VSS VSS sky130_fd_pr__nfet_01v8_lvt w=14.0 l=0.15 nf=8 ad=1.96 as=2.3975 pd=16.24 ps=20.24

* INV2, OUT = NOT SENSE
XINV2_P OUT SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=0.16 nf=1 ad=0.9275 as=0.9275 pd=7.53 ps=7.53
XINV2_N OUT SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.1325 as=0.1325 pd=1.53 ps=1.53

* INV3, DLYB = NOT DLY
XINV3_P DLYB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XINV3_N DLYB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1113 as=0.1113 pd=1.37 ps=1.37

* NAND1, RESET = NOT (DLYB AND RSTN)
XNAND1_PA RESET DLYB VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
XNAND1_PB RESET RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 nf=1 ad=0.265 as=0.265 pd=2.53 ps=2.53
* RSTN's device sits at RESET, so RESET falls sooner when RSTN rises during an avalanche.
XNAND1_NB RESET RSTN W VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.84 as=1.59 pd=6.56 ps=13.06
XNAND1_NA W DLYB VSS VSS sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 nf=2 ad=0.84 as=1.59 pd=6.56 ps=13.06
.ends

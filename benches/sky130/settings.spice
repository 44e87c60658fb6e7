* Bench settings, sky130

* EXCESS VOLTAGE
* signoff sets ve for every row that names it, after this line. A row that does not runs at 0.9 V.
.param ve=0.9

* BIAS CURRENTS INTO THE REPLICA
* Set by sizing/sweep.tcl (make sweep) from the dead times at tt, on the extracted netlist of the layout.
.param i_30=39u
.param i_40=28.69u
.param i_300=3.616u
.param i_hold_min=1.346u

* RSTN PULSE
* The width that the datasheet states. The modes bench pulses RSTN for it during a dead time.
.param rstn_width=1.5n

* WINDOWS
.param window_min=12n
.param window_max=2.4u

* VHOLD REPLICA
* Sixteen copies of M5, diode-connected from their own supply.
.subckt replica hold supply
xcopy1 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy2 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy3 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy4 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy5 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy6 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy7 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy8 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy9 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy10 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy11 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy12 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy13 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy14 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy15 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
xcopy16 hold hold supply supply sky130_fd_pr__pfet_01v8 w=4.5 l=3.0
.ends replica

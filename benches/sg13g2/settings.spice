* Bench settings, SG13G2

* EXCESS VOLTAGE
* signoff sets ve for every row that names it, after this line. A row that does not runs at 0.9 V.
.param ve=0.9

* BIAS CURRENTS INTO THE REPLICA
* Set by sizing/sweep.tcl (make sweep) from the dead times at tt.
.param i_30=28.7u
.param i_40=21.17u
.param i_300=2.654u
.param i_hold_min=0.9818u

* RSTN PULSE
* The width that the datasheet states. The modes bench pulses RSTN for it during a dead time.
.param rstn_width=1.5n

* WINDOWS
.param window_min=12n
.param window_max=2.4u

* VHOLD REPLICA
.subckt replica hold supply
xcopy1 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy2 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy3 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy4 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy5 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy6 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy7 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy8 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy9 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy10 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy11 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy12 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy13 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy14 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy15 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
xcopy16 hold hold supply supply sg13_lv_pmos w=1.5u l=2.0u
.ends replica

* Stand-in pixel, SPAD and settings for the dead-time benches

.param vdd=1.8
.param ve=0.9
.param spad_breakdown=10.3
.param i_30=30u
.param i_40=20u
.param i_300=3u
.param i_hold_min=1u
.param window_min=12n
.param window_max=40n

* OUT rises 0.5 ns after each trigger and stays high for the width of its event. Each event has a source of its
* own, so a first event may still be high at the second trigger.
.param lead=0.5n
.param edge=50p
.param width_first=@FIRST@
.param width_second=@SECOND@

.subckt aqr_pixel va vhold rstn out vdd vss
vfirst out middle pwl(0 0 {trigger+lead-edge/2} 0 {trigger+lead+edge/2} {vdd}
+ {trigger+lead+width_first-edge/2} {vdd} {trigger+lead+width_first+edge/2} 0)
vsecond middle vss pwl(0 0 {again+lead-edge/2} 0 {again+lead+edge/2} {vdd}
+ {again+lead+width_second-edge/2} {vdd} {again+lead+width_second+edge/2} 0)
rva va vss 1k
rsense sense vdd 1k
rdly dly vss 1k
rdlyb dlyb vdd 1k
@RESET@
.ends aqr_pixel

.subckt spad anode cathode trigger=1 again=1
rjunction anode cathode 1e15
rcontrol control 0 1k
.ends spad

.subckt replica hold supply
rcopy hold supply 100k
.ends replica

* Stand-in pixel and SPAD for the quench bench

.param vdd=1.8
.param ve=0.9
.param spad_breakdown=10.3
.param spad_series=1k
.param spad_latch=100u
.param i_30=30u

* The avalanche current falls through a tenth of its 1 mA peak at first after the trigger, and A crosses 0.9 ve,
* where the excess falls to a tenth, at second after it, reaching 0.9 VDD 10 ps later.
.param current_off=@FIRST@
.param anode_up=@SECOND@

.subckt aqr_pixel va vhold rstn out vdd vss
vanode va vss pwl(0 0 {trigger+anode_up-10p} 0 {trigger+anode_up+10p} {1.8*ve} {trigger+anode_up+20p} {vdd})
rout out vss 1k
rsense sense vdd 1k
rdly dly vss 1k
rdlyb dlyb vdd 1k
@RESET@
.ends aqr_pixel

.subckt spad anode cathode trigger=1
iavalanche cathode middle pwl(0 0 {trigger} 0 {trigger+10p} 1m {trigger+current_off-18p} 1m {trigger+current_off+2p} 0)
vavalanche middle anode 0
rcontrol control 0 1k
.ends spad

.subckt replica hold supply
rcopy hold supply 100k
.ends replica

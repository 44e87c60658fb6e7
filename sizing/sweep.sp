Dead time, recharge and energy of the AQR pixel at one bias current
@HEADER@
.include "@MODEL@"
.include "@SETTINGS@"
.include "@PIXEL@"
.param ve=0.9
.options rshunt=1e12 method=gear

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 @BIAS@
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

.param trigger=10n
vtrigger_at trigger_at 0 {trigger}

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0
* Y and Z are held only by devices that are nearly off at rest, which left the first iteration singular at
* SG13G2 slow_cold and 0.7 uA.
.nodeset v(xdut.y)={vdd} v(xdut.z)={vdd}

.control
set num_threads=1
tran 10p @STOP@ 0 100p
let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
let stop = @STOP@

* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
* DEAD TIME
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
let dead_ns = (down - up) * 1e9

* RECHARGE
let reset_up = stop
let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
meas tran reset_up when rising=$&half rise=1
meas tran rest find v(va) at=$&trigger
meas tran top max v(va) from=$&trigger to=$&reset_up
let level = rest + 0.1 * (top - rest)
let low = stop
let falling = v(va) * (time ge reset_up) + 10 * (time lt reset_up)
meas tran low when falling=$&level fall=1
let recharge_ps = (low - reset_up) * 1e12

* ENERGY
* From 1 ns before the trigger to 5 ns after RESET falls, less the static current of the nanosecond before.
let reset_down = stop
let falling = v(xdut.reset) * (time ge reset_up) + 10 * (time lt reset_up)
meas tran reset_down when falling=$&half fall=1
let start = trigger - 1n
let quiet = trigger - 2n
let finish = reset_down + 5n
let drawn = -i(vsupply)
meas tran charge integ drawn from=$&start to=$&finish
meas tran quiet_charge integ drawn from=$&quiet to=$&start
let static = quiet_charge / 1n
let event_pj = (charge - static * (finish - start)) * supply * 1e12
print dead_ns recharge_ps event_pj
.endc
.end

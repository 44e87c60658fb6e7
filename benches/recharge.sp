Recharge of the AQR pixel at the longest setting

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_hold_min}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

.param trigger=10n
vtrigger_at trigger_at 0 {trigger}
vseries_at series_at 0 {spad_series}
vwindow_at window_at 0 {window_max}

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1
let stop_time = 10n + 2.4u
tran 10p 2.41u 0 100p

let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
let stop = trigger + v(window_at)[0]
let window = 5000

* RESET RISING
* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
let rise = stop
let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
meas tran rise when rising=$&half rise=1

* A FALLING TO A TENTH OF ITS SWING
meas tran rest find v(va) at=$&trigger
let top = rest
meas tran top max v(va) from=$&trigger to=$&rise
let level = rest + 0.1 * (top - rest)
let after = rise + 5n
let low = after
let falling = v(va) * (time ge rise) + 10 * (time lt rise)
meas tran low when falling=$&level fall=1

let recharge_ps = window
if (rise lt stop) and (low lt after)
  let recharge_ps = (low - rise) * 1e12
end
let dead_ns = (rise - trigger) * 1e9
print recharge_ps dead_ns
.endc
.end

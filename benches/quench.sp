Quench of the AQR pixel

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* FIGURES AS NODES
.param trigger=10n
vtrigger_at trigger_at 0 {trigger}
vseries_at series_at 0 {spad_series}
vexcess_at excess_at 0 {ve}
bexcess excess 0 v=v(cathode)-v(va)-spad_breakdown

* STEP
* The whole run is at the fine step, so it paces every edge.
.param pace=2p
.param coarse=2p
.csparam coarse={coarse}

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1
tran 0.5p 15n 0 $&coarse

let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let excess_full = v(excess_at)[0]
let window = 5000
let start = trigger - 1n
let stop = trigger + 5n

* REST
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * supply
let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)

* CURRENT DEFINITION
let avalanche = i(v.xspad.vavalanche)
meas tran peak max avalanche from=$&trigger to=$&stop
let half = 0.5 * peak
let tenth = 0.1 * peak
* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
let on = stop
let rising = avalanche * (time ge start) - 1 * (time lt start)
meas tran on when rising=$&half rise=1
let off = stop
let falling = avalanche * (time ge on) + 1 * (time lt on)
meas tran off when falling=$&tenth fall=1
let high_level = 0.9 * supply
let high = stop
let rising = v(va) * (time ge trigger) - 10 * (time lt trigger)
meas tran high when rising=$&high_level rise=1

* VOLTAGE DEFINITION
let low_excess = 0.1 * excess_full
let quenched = stop
let falling = v(excess) * (time ge trigger) + 10 * (time lt trigger)
meas tran quenched when falling=$&low_excess fall=1

* DETECTION
* The time stamp of the event: OUT rising through half of VDD.
let half_supply = 0.5 * supply
let detect = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran detect when rising=$&half_supply rise=1

let quench_ps = window
let quench_v_ps = window
let detect_ps = window
if rest and (high lt stop) and (off lt stop)
  let quench_ps = (off - trigger) * 1e12
end
if rest and (high lt stop) and (quenched lt stop)
  let quench_v_ps = (quenched - trigger) * 1e12
end
if rest and (detect lt stop)
  let detect_ps = (detect - trigger) * 1e12
end
let fired = rest and (high lt stop)
let peak_ua = peak * 1e6
* A pixel that does not fire prints the window for both definitions, which would agree, so it reads 100 %.
let agree_pct = 100
if fired and (quench_ps lt window) and (quench_v_ps lt window)
  let agree_pct = 100 * abs(quench_ps - quench_v_ps) / max(quench_ps, quench_v_ps)
end
let trigger_ns = trigger * 1e9
print quench_ps quench_v_ps peak_ua agree_pct detect_ps fired
print rest_a rest_out rest_reset rest high trigger_ns window
write quench.raw v(out)
.endc
.end

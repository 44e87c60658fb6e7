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

* STEP
* Each pace source puts a breakpoint every pace over its span, which holds the step there to at most pace, and
* coarse caps it elsewhere. The event span covers the trigger, the avalanche and the quench. The reset span lies
* beyond the run in the first pass, and the second pass places it around the rise of RESET found in the first.
* With coarse at 2 ns the SG13G2 run at tt and Ve 1.0 V stopped with a timestep too small in the SPAD's kit diode
* at the rise of RESET, as the deadtime bench once did.
.param pace=10p
.param coarse=1n
.param event_span=2n
.param reset_from=1
.param reset_span=15n
.csparam coarse={coarse}
vpace_event pace_event 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_reset pace_reset 0 pulse(0 1 {reset_from} {pace} {pace} {pace} {4*pace} {ceil(reset_span/(4*pace))})
* A lead of 10 ns at 100 ps steps the coarse step down to the span.
vlead_reset lead_reset 0 pulse(0 1 {reset_from-10n} 100p 100p 100p 400p 25)

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* FIRST PASS
* The slow ramp of DLY runs at the coarse step. The first pass only places the reset span.
tran 10p 2.41u 0 $&coarse
let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
let stop = trigger + v(window_at)[0]
let window = 5000

* REST
* The pixel must be at rest over the nanosecond before the trigger, or the figure is the window.
let start = trigger - 1n
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * supply
let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)

* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
let rise = stop
let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
meas tran rise when rising=$&half rise=1

* SECOND PASS
* The second pass takes the first pass's steps up to the start of its reset span, so its rise of RESET moves only
* with the finer steps after that, by 3.2 ns at sky130 slow_cold. The span starts 5 ns ahead of the first pass's
* rise and ends 10 ns after it, and the run 12 ns after it. Vectors belong to their pass, so the span is carried over in variables.
let recharge_ps = window
let dead_ns = (rise - trigger) * 1e9
let fired = 0
if rest and (rise lt stop)
  let reset_from = rise - 5n
  let reset_to = reset_from + 15n
  let end = rise + 12n
  set reset_from = "$&reset_from"
  set reset_to = "$&reset_to"
  set end = "$&end"
  alterparam reset_from = $reset_from
  reset
  tran 10p $end 0 $&coarse

  let trigger = v(trigger_at)[0]
  let supply = v(vdd)[0]
  let half = 0.5 * supply
  let window = 5000
  let end = $end
  let rise = end
  let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
  meas tran rise when rising=$&half rise=1

  * REST, AGAIN
  let start = trigger - 1n
  meas tran rest_a max v(va) from=$&start to=$&trigger
  meas tran rest_out max v(out) from=$&start to=$&trigger
  meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
  let rest_level = 0.1 * supply
  let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)

  * A FALLING TO A TENTH OF ITS SWING
  * Only a pixel at rest has RESET low at the trigger, so only then is the window up to its rise never empty.
  let bottom = 0
  let top = 0
  let low = end
  if rest
    meas tran bottom find v(va) at=$&trigger
    meas tran top max v(va) from=$&trigger to=$&rise
    let level = bottom + 0.1 * (top - bottom)
    let falling = v(va) * (time ge rise) + 10 * (time lt rise)
    meas tran low when falling=$&level fall=1
  end

  * A rise or a recharge outside the reset span was not taken at the fine step, so it gives no figure.
  let fired = rise lt end
  let paced = (rise gt $reset_from + 1n) and (low lt $reset_to)
  let recharge_ps = window
  if rest and paced and (low lt end)
    let recharge_ps = (low - rise) * 1e12
  end
  let dead_ns = (rise - trigger) * 1e9
  print paced
end
print recharge_ps dead_ns fired rest
.endc
.end

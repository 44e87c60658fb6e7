Energy per event of the AQR pixel at the 30 ns and 300 ns settings

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* The replica has its own supply, so only vsupply carries the pixel's charge.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

.param trigger=10n
.param window_short=120n
.param window_long=1.2u
vtrigger_at trigger_at 0 {trigger}
vwindow_short_at window_short_at 0 {window_short}
vwindow_long_at window_long_at 0 {window_long}
vlong_bias_at long_bias_at 0 {i_300}

* STEP
* Each pace source puts a breakpoint every pace over its span, which holds the step there to at most pace, and
* coarse caps it elsewhere in the run at I_300. The run at I_30 is at pace throughout. The event span covers the
* trigger, the avalanche and the quench. The reset span lies beyond the run in the first pass at I_300, and the
* second pass places it over the pulse of RESET found in the first.
.param pace=10p
.param coarse=200p
.param event_span=2n
.param reset_from=1
.param reset_span=1n
.csparam pace={pace}
.csparam coarse={coarse}
vpace_event pace_event 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_reset pace_reset 0 pulse(0 1 {reset_from} {pace} {pace} {pace} {4*pace} {ceil(reset_span/(4*pace))})
* A lead of 10 ns at 100 ps steps the coarse step down to the span.
vlead_reset lead_reset 0 pulse(0 1 {reset_from-10n} 100p 100p 100p 400p 25)

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1
* Much of the energy is drawn while M3 still conducts into M4 at the end of the event. At the default trtol the long
* event read up to 8 % off a run at a twentieth of the step, and with trtol=1 the two agree within 1 %.
option trtol=1

* BIAS AT I_30
tran 1p 130n 0 $&pace
let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
let window = v(window_short_at)[0]
let stop = trigger + window
let long_bias = v(long_bias_at)[0]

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
let fall = stop
let falling = v(xdut.reset) * (time ge rise) + 10 * (time lt rise)
meas tran fall when falling=$&half fall=1

let start = trigger - 1n
let quiet = start - 1n
let drawn = -i(vsupply)
meas tran static avg drawn from=$&quiet to=$&start
let static_ua = static * 1e6
let end = fall + 5n
let event_pj = window * 1e9
let interval_ns = window * 1e9
let fired = (rise lt stop) and (fall lt stop)
if rest and (rise lt stop) and (end lt stop)
  meas tran charge integ drawn from=$&start to=$&end
  let interval = end - start
  let event_pj = (charge * supply - static * supply * interval) * 1e12
  let interval_ns = interval * 1e9
end
print event_pj static_ua interval_ns fired rest

* BIAS AT I_300
* FIRST PASS
* The slow ramp of DLY runs at the coarse step. The first pass only places the reset span.
set long_bias = "$&long_bias"
alter ibias $long_bias
tran 10p 1.21u 0 $&coarse
let trigger = v(trigger_at)[0]
let supply = v(vdd)[0]
let half = 0.5 * supply
let window = v(window_long_at)[0]
let stop = trigger + window
let rise = stop
let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
meas tran rise when rising=$&half rise=1
let fall = stop
let falling = v(xdut.reset) * (time ge rise) + 10 * (time lt rise)
meas tran fall when falling=$&half fall=1
let start = trigger - 1n
meas tran rest_long_a max v(va) from=$&start to=$&trigger
meas tran rest_long_out max v(out) from=$&start to=$&trigger
meas tran rest_long_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * supply
let rest_long = (rest_long_a lt rest_level) and (rest_long_out lt rest_level) and (rest_long_reset lt rest_level)

* SECOND PASS
* The second pass takes the first pass's steps up to the start of its reset span, so its pulse of RESET moves
* only with the finer steps after that. The span starts 5 ns ahead of the first pass's rise and ends 15 ns after
* its fall, and the run 20 ns after it. reset reads the circuit again, so the bias and trtol are set again.
let event_long_pj = window * 1e9
let interval_long_ns = window * 1e9
let static_long_ua = 0
let fired_long = 0
if rest_long and (rise lt stop) and (fall lt stop)
  let reset_from = rise - 5n
  let reset_span = fall + 15n - reset_from
  let reset_to = reset_from + reset_span
  let run_end = fall + 20n
  set reset_from = "$&reset_from"
  set reset_span = "$&reset_span"
  set reset_to = "$&reset_to"
  set run_end = "$&run_end"
  alterparam reset_from = $reset_from
  alterparam reset_span = $reset_span
  reset
  option trtol=1
  alter ibias $long_bias
  tran 10p $run_end 0 $&coarse
  let trigger = v(trigger_at)[0]
  let supply = v(vdd)[0]
  let half = 0.5 * supply
  let window = v(window_long_at)[0]
  let stop = trigger + window

  let rise = stop
  let rising = v(xdut.reset) * (time ge trigger) - 10 * (time lt trigger)
  meas tran rise when rising=$&half rise=1
  let fall = stop
  let falling = v(xdut.reset) * (time ge rise) + 10 * (time lt rise)
  meas tran fall when falling=$&half fall=1

  let start = trigger - 1n
  meas tran rest_long_a max v(va) from=$&start to=$&trigger
  meas tran rest_long_out max v(out) from=$&start to=$&trigger
  meas tran rest_long_reset max v(xdut.reset) from=$&start to=$&trigger
  let rest_level = 0.1 * supply
  let rest_long = (rest_long_a lt rest_level) and (rest_long_out lt rest_level) and (rest_long_reset lt rest_level)
  let quiet = start - 1n
  let drawn = -i(vsupply)
  meas tran static_long avg drawn from=$&quiet to=$&start
  let static_long_ua = static_long * 1e6
  let end = fall + 5n
  * A pulse of RESET outside the span was not taken at the fine step, so it gives no figure.
  let fired_long = (rise lt stop) and (fall lt stop)
  let paced = (rise gt $reset_from + 1n) and (end lt $reset_to)
  if rest_long and fired_long and paced and (end lt $run_end)
    meas tran charge_long integ drawn from=$&start to=$&end
    let interval = end - start
    let event_long_pj = (charge_long * supply - static_long * supply * interval) * 1e12
    let interval_long_ns = interval * 1e9
  end
  print paced
end
print event_long_pj static_long_ua interval_long_ns fired_long rest_long
.endc
.end

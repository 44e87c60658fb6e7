Dead time of the AQR pixel at both ends of the range

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* The first run ties VHOLD to VSS through rselect. The second opens it, and the replica sets VHOLD.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_hold_min}
rselect vhold 0 1m
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

.param trigger=10n
vtrigger_at trigger_at 0 {trigger}
vwindow_min_at window_min_at 0 {window_min}
vwindow_max_at window_max_at 0 {window_max}

* STEP
* Each pace source puts a breakpoint every pace over its span, which holds the step there to at most pace, and
* coarse caps it elsewhere in the second run. The first run is at pace throughout. The event span covers the
* trigger and the rise of OUT. The fall span lies beyond the run in the first pass at I_HOLD_MIN, and the second
* pass places it around the fall of OUT found in the first. With coarse at 2 ns the SG13G2 run at tt and Ve 0.9 V
* stopped with a timestep too small in the SPAD's kit diode inside the fall span.
.param pace=10p
.param coarse=1n
.param event_span=2n
.param fall_from=1
.param fall_span=15n
.csparam pace={pace}
.csparam coarse={coarse}
vpace_event pace_event 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_fall pace_fall 0 pulse(0 1 {fall_from} {pace} {pace} {pace} {4*pace} {ceil(fall_span/(4*pace))})
* A lead of 10 ns at 100 ps steps the coarse step down to the span.
vlead_fall lead_fall 0 pulse(0 1 {fall_from-10n} 100p 100p 100p 400p 25)

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* VHOLD AT VSS
* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
tran 1p 30n 0 $&pace
let trigger = v(trigger_at)[0]
let half = 0.5 * v(vdd)[0]
let window = v(window_min_at)[0]
let stop = trigger + window
* The pixel must be at rest over the nanosecond before the trigger, or the figure is the window.
let start = trigger - 1n
meas tran rest_min_a max v(va) from=$&start to=$&trigger
meas tran rest_min_out max v(out) from=$&start to=$&trigger
meas tran rest_min_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * v(vdd)[0]
let rest_min = (rest_min_a lt rest_level) and (rest_min_out lt rest_level) and (rest_min_reset lt rest_level)
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
let dead_min_ns = window * 1e9
if rest_min and (up lt stop) and (down lt stop)
  let dead_min_ns = (down - up) * 1e9
end
let fired_min = (up lt stop) and (down lt stop)
let window_min_ns = window * 1e9
let trigger_ns = trigger * 1e9
write deadtime_min.raw v(out)
print dead_min_ns window_min_ns trigger_ns fired_min rest_min

* BIAS AT I_HOLD_MIN
* FIRST PASS
* The slow ramp of DLY runs at the coarse step. The first pass only places the fall span.
alter rselect 1e15
tran 10p 2.5u 0 $&coarse
let trigger = v(trigger_at)[0]
let half = 0.5 * v(vdd)[0]
let window = v(window_max_at)[0]
let stop = trigger + window
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
* dead_max_ns is held to a minimum, so a pixel not at rest before the trigger gives 0.
let start = trigger - 1n
meas tran rest_max_a max v(va) from=$&start to=$&trigger
meas tran rest_max_out max v(out) from=$&start to=$&trigger
meas tran rest_max_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * v(vdd)[0]
let rest_max = (rest_max_a lt rest_level) and (rest_max_out lt rest_level) and (rest_max_reset lt rest_level)

* SECOND PASS
* The second pass takes the first pass's steps up to the start of its fall span, so its fall of OUT moves only
* with the finer steps after that. The span starts 5 ns ahead of the first pass's fall and ends 10 ns after it,
* and the run 12 ns after it. reset reads the circuit again, so rselect is opened again.
let dead_max_ns = 0
let fired_max = 0
if rest_max and (up lt stop) and (down lt stop)
  let fall_from = down - 5n
  let fall_to = fall_from + 15n
  let end = down + 12n
  set fall_from = "$&fall_from"
  set fall_to = "$&fall_to"
  set end = "$&end"
  alterparam fall_from = $fall_from
  reset
  alter rselect 1e15
  tran 10p $end 0 $&coarse
  let trigger = v(trigger_at)[0]
  let half = 0.5 * v(vdd)[0]
  let window = v(window_max_at)[0]
  let stop = trigger + window
  let up = stop
  let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
  meas tran up when rising=$&half rise=1
  let down = stop
  let falling = v(out) * (time ge up) + 10 * (time lt up)
  meas tran down when falling=$&half fall=1
  let start = trigger - 1n
  meas tran rest_max_a max v(va) from=$&start to=$&trigger
  meas tran rest_max_out max v(out) from=$&start to=$&trigger
  meas tran rest_max_reset max v(xdut.reset) from=$&start to=$&trigger
  let rest_level = 0.1 * v(vdd)[0]
  let rest_max = (rest_max_a lt rest_level) and (rest_max_out lt rest_level) and (rest_max_reset lt rest_level)
  * A fall outside the span was not taken at the fine step, so it gives no figure.
  let paced = (down gt $fall_from + 1n) and (down lt $fall_to - 1n)
  let fired_max = (up lt stop) and (down lt stop)
  if rest_max and paced and fired_max
    let dead_max_ns = (down - up) * 1e9
  end
  print paced
end
let window_max_ns = window * 1e9
write deadtime_max.raw v(out)
print dead_max_ns window_max_ns fired_max rest_max
.endc
.end

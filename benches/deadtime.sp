Dead time of the AQR pixel at both ends of the range and on a repeat at I_30

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger} again={again}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* The first run ties VHOLD to VSS through rselect. The runs at I_HOLD_MIN and I_30 open it, and the replica sets
* VHOLD from ibias.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_hold_min}
rselect vhold 0 1m
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* EVENTS
* The runs at VSS and at I_30 fire a second event a gap after the window of the first has closed, so a pixel whose
* first event ended inside its window is at rest again by then. The window at I_30 is twice the setting, and the
* dead time at I_30 is at most 35 ns over the corners on the extracted sky130 pixel. At I_HOLD_MIN the second event
* follows the first fall by rest_gap.
.param trigger=10n
.param gap=5n
.param window_30=60n
.param rest_gap=100n
.param coarse_30=20p
.param again={trigger+window_min+gap}
.csparam trigger={trigger}
.csparam again={again}
.csparam gap={gap}
.csparam window_min={window_min}
.csparam window_max={window_max}
.csparam window_30={window_30}
.csparam rest_gap={rest_gap}
.csparam coarse_30={coarse_30}
.csparam current_max={i_hold_min}
.csparam current_30={i_30}

* STEP
* Each pace source puts a breakpoint every pace over its span, which holds the step there to at most pace, and
* coarse caps it elsewhere in the bias runs. The run at VSS is at pace throughout. The event spans cover each
* trigger and the rise of OUT after it. The fall spans lie beyond the run in a first pass, and a second pass places
* each around the fall of OUT found in the first. With coarse at 2 ns the SG13G2 run at tt and Ve 0.9 V stopped
* with a timestep too small in the SPAD's kit diode inside the fall span.
.param pace=10p
.param coarse=1n
.param event_span=2n
.param fall_first=1
.param fall_second=1
.param fall_span=10n
.csparam pace={pace}
.csparam coarse={coarse}
.csparam fall_span={fall_span}
vpace_first pace_first 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_second pace_second 0 pulse(0 1 {again-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_fall_first pace_fall_first 0 pulse(0 1 {fall_first} {pace} {pace} {pace} {4*pace} {ceil(fall_span/(4*pace))})
vpace_fall_second pace_fall_second 0 pulse(0 1 {fall_second} {pace} {pace} {pace} {4*pace} {ceil(fall_span/(4*pace))})
* A lead of 10 ns at 100 ps steps the coarse step down to each fall span.
vlead_fall_first lead_fall_first 0 pulse(0 1 {fall_first-10n} 100p 100p 100p 400p 25)
vlead_fall_second lead_fall_second 0 pulse(0 1 {fall_second-10n} 100p 100p 100p 400p 25)

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* VHOLD AT VSS
let end = again + window_min + 1n
tran 1p $&end 0 $&pace
let half = 0.5 * v(vdd)[0]
let rest_level = 0.1 * v(vdd)[0]
let window = window_min
let start_first = trigger
let start_second = again
* Each event must find the pixel at rest over the nanosecond before its trigger. Each edge is taken on a copy of
* its signal held past the level before the edge's start, because meas when ... from= can return a crossing before
* its from time. meas keeps seven digits of its result, which near 2.4 us can place the rise on the sample ahead
* of the crossing, so the fall is sought from 10 ps after the rise.
foreach event first second
  let start = start_{$event}
  let stop = start + window
  let from = start - 1n
  meas tran rest_a max v(va) from=$&from to=$&start
  meas tran rest_out max v(out) from=$&from to=$&start
  meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
  let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
  let up = stop
  let rising = v(out) * (time ge start) - 10 * (time lt start)
  meas tran up when rising=$&half rise=1
  let down = stop
  let past_up = up + 10p
  let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
  meas tran down when falling=$&half fall=1
  let fired = (up lt stop) and (down lt stop)
  let rest_min_{$event} = rest
  let fired_{$event} = fired
  let paced_min_{$event} = 1
  let dead_min_{$event}_ns = window * 1e9
  if rest and fired
    let dead_min_{$event}_ns = (down - up) * 1e9
  end
end
let fired_min = fired_first and fired_second
let dead_min_ns = dead_min_first_ns
if dead_min_second_ns gt dead_min_ns
  let dead_min_ns = dead_min_second_ns
end
let window_min_ns = window * 1e9
let trigger_ns = trigger * 1e9
let again_min_ns = again * 1e9
write deadtime_min.raw v(out)
print dead_min_ns dead_min_first_ns dead_min_second_ns window_min_ns trigger_ns again_min_ns fired_min
print rest_min_first rest_min_second paced_min_first paced_min_second

* BIAS AT I_30
* One pass with the step capped at coarse_30 throughout, as in deadmc, and paced over each trigger and rise.
* repeat_ns is the difference of two like events, so an error of the step common to both cancels.
let current = current_30
set current = "$&current"
let next = trigger + window_30 + gap
let end = next + window_30 + 1n
set next = "$&next"
alterparam again = $next
reset
alter rselect 1e15
alter ibias dc = $current
tran 10p $&end 0 $&coarse_30
let half = 0.5 * v(vdd)[0]
let rest_level = 0.1 * v(vdd)[0]
let window = window_30
let start_first = trigger
let start_second = again
foreach event first second
  let start = start_{$event}
  let stop = start + window
  let from = start - 1n
  meas tran rest_a max v(va) from=$&from to=$&start
  meas tran rest_out max v(out) from=$&from to=$&start
  meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
  let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
  let up = stop
  let rising = v(out) * (time ge start) - 10 * (time lt start)
  meas tran up when rising=$&half rise=1
  let down = stop
  let past_up = up + 10p
  let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
  meas tran down when falling=$&half fall=1
  let fired = (up lt stop) and (down lt stop)
  let rest_30_{$event} = rest
  let fired_{$event} = fired
  let measured_{$event} = rest and fired
  let paced_30_{$event} = 1
  let dead_30_{$event}_ns = window * 1e9
  if rest and fired
    let dead_30_{$event}_ns = (down - up) * 1e9
  end
end
let fired_30 = fired_first and fired_second
let repeat_ns = window * 1e9
if measured_first and measured_second
  let repeat_ns = dead_30_second_ns - dead_30_first_ns
end
let window_30_ns = window * 1e9
let again_30_ns = again * 1e9
write deadtime_30.raw v(out)
print repeat_ns
print dead_30_first_ns dead_30_second_ns window_30_ns again_30_ns fired_30
print rest_30_first rest_30_second paced_30_first paced_30_second

* BIAS AT I_HOLD_MIN
* The first pass runs the first window at the coarse step and only places the spans. The second event is fired
* rest_gap after the first fall, and the second pass paces both falls: each span starts 4 ns ahead of the fall that
* the first pass found, or for the second event that the first event's timing gives, and ends 6 ns after it. The
* second pass takes the first pass's steps up to the lead of the first span, so each fall moves only with the finer
* steps there. A fall outside its span was not taken at the fine step, so it gives no figure.
let current = current_max
set current = "$&current"
let end = trigger + window_max
set end = "$&end"
alterparam again = 1
alterparam fall_first = 1
alterparam fall_second = 1
reset
alter rselect 1e15
alter ibias dc = $current
tran 10p $end 0 $&coarse
let half = 0.5 * v(vdd)[0]
let rest_level = 0.1 * v(vdd)[0]
let window = window_max
let start = trigger
let stop = start + window
let from = start - 1n
meas tran rest_a max v(va) from=$&from to=$&start
meas tran rest_out max v(out) from=$&from to=$&start
meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
let rest_max_first = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
let rest_max_second = 0
let up = stop
let rising = v(out) * (time ge start) - 10 * (time lt start)
meas tran up when rising=$&half rise=1
let down = stop
let past_up = up + 10p
let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
meas tran down when falling=$&half fall=1
let fired_first = (up lt stop) and (down lt stop)
let fired_second = 0
let usable_first = rest_max_first and fired_first
let usable_second = 0
let paced_max_first = 0
let paced_max_second = 0
let up_first = up
let down_first = down
let again_max_ns = 1e9
if usable_first eq 1
  let fall = down - 4n
  let next = down + rest_gap
  let fall_next = next + (down - trigger) - 4n
  let end = next + (down - trigger) + 8n
  set fall_first = "$&fall"
  set fall_second = "$&fall_next"
  set next = "$&next"
  set end = "$&end"
  alterparam again = $next
  alterparam fall_first = $fall_first
  alterparam fall_second = $fall_second
  reset
  alter rselect 1e15
  alter ibias dc = $current
  tran 10p $end 0 $&coarse
  let half = 0.5 * v(vdd)[0]
  let rest_level = 0.1 * v(vdd)[0]
  let window = window_max
  let start_first = trigger
  let start_second = again
  foreach event first second
    let start = start_{$event}
    let stop = start + window
    let from = start - 1n
    meas tran rest_a max v(va) from=$&from to=$&start
    meas tran rest_out max v(out) from=$&from to=$&start
    meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
    let rest_max_{$event} = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
    let up = stop
    let rising = v(out) * (time ge start) - 10 * (time lt start)
    meas tran up when rising=$&half rise=1
    let down = stop
    let past_up = up + 10p
    let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
    meas tran down when falling=$&half fall=1
    let fired_{$event} = (up lt stop) and (down lt stop)
    let usable_{$event} = rest_max_{$event} and fired_{$event}
    let up_{$event} = up
    let down_{$event} = down
  end
  let paced_max_first = (down_first gt $fall_first + 1n) and (down_first lt $fall_first + fall_span - 1n)
  let paced_max_second = (down_second gt $fall_second + 1n) and (down_second lt $fall_second + fall_span - 1n)
  let again_max_ns = again * 1e9
end

* dead_max_ns is held to a minimum, so a missing edge, a pixel not at rest or a fall outside its span gives 0 for
* that event.
foreach event first second
  let dead_max_{$event}_ns = 0
  let measured = usable_{$event} and paced_max_{$event}
  if measured eq 1
    let dead_max_{$event}_ns = (down_{$event} - up_{$event}) * 1e9
  end
end
let fired_max = fired_first and fired_second
let dead_max_ns = dead_max_first_ns
if dead_max_second_ns lt dead_max_ns
  let dead_max_ns = dead_max_second_ns
end
let window_max_ns = window * 1e9
write deadtime_max.raw v(out)
* signoff's line of a run shows its first 30 names, so the row's figure and firing come first.
print dead_max_ns fired_max
print dead_max_first_ns dead_max_second_ns window_max_ns again_max_ns
print rest_max_first rest_max_second paced_max_first paced_max_second
rusage totalcputime
.endc
.end

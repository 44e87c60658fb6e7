Dead time of the AQR pixel at the three bias settings

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger} again={again}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* alter sets ibias to each setting in turn.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* EVENTS
* Each setting runs from rest and fires a second event a gap after the window of the first has closed, and its
* row reads the second event. Each window is a third more than its setting.
.param trigger=10n
.param gap=5n
.param again={trigger+window_30+gap}
.param window_30=40n
.param window_40=53.5n
.param window_300=400n
.csparam trigger={trigger}
.csparam gap={gap}
.csparam again={again}
.csparam window_30={window_30}
.csparam window_40={window_40}
.csparam window_300={window_300}
.csparam current_30={i_30}
.csparam current_40={i_40}
.csparam current_300={i_300}

* STEP
* The pace sources put a breakpoint every pace over each trigger and the rise of OUT after it. Elsewhere coarse
* caps the step, over the falls of OUT too, as in deadmc.
.param pace=10p
.param coarse=20p
.param event_span=2n
.csparam coarse={coarse}
vpace_first pace_first 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_second pace_second 0 pulse(0 1 {again-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* SETTINGS
* An edge missing from its window, or a pixel not at rest over the nanosecond before either trigger, gives the
* window length. reset reads the circuit again, so ibias is set after it.
foreach setting 30 40 300
  let window = window_{$setting}
  let current = current_{$setting}
  let next = trigger + window + gap
  let end = next + window + 1n
  set window = "$&window"
  set current = "$&current"
  set next = "$&next"
  set end = "$&end"
  alterparam again = $next
  reset
  alter ibias dc = $current
  tran 1p $end 0 $&coarse
  let half = 0.5 * v(vdd)[0]
  let rest_level = 0.1 * v(vdd)[0]
  let window = $window
  let start_first = trigger
  let start_second = again

  * Each edge is taken on a copy of its signal held past the level before the edge's start, because meas when ...
  * from= can return a crossing before its from time, and the fall is sought from 10 ps after the rise, because
  * meas keeps seven digits of its result.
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
    let rest_{$event} = rest
    let fired_{$event} = fired
    let width_{$event} = window * 1e9
    if rest and fired
      let width_{$event} = (down - up) * 1e9
    end
  end

  * The row's figure is the second event, and it counts only after a first event from rest.
  let fired_{$setting} = fired_first and fired_second
  let rest_{$setting}_first = rest_first
  let rest_{$setting}_second = rest_second
  let dead_{$setting}_first_ns = width_first
  let dead_{$setting}_ns = window * 1e9
  if rest_first and fired_first
    let dead_{$setting}_ns = width_second
  end
  let window_{$setting}_ns = window * 1e9
  print dead_{$setting}_ns dead_{$setting}_first_ns fired_{$setting} rest_{$setting}_first rest_{$setting}_second
  print window_{$setting}_ns
end
let trigger_ns = trigger * 1e9
print trigger_ns
rusage totalcputime
.endc
.end

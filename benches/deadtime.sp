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
* Every run fires a second event a gap after the window of the first has closed, so a pixel whose first event
* ended inside its window is at rest again by then. The window at I_30 is four times the setting.
.param trigger=10n
.param gap=5n
.param window_30=120n
.param again={trigger+window_min+gap}
.csparam trigger={trigger}
.csparam again={again}
.csparam gap={gap}
.csparam window_min={window_min}
.csparam window_max={window_max}
.csparam window_30={window_30}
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
.param fall_span=15n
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

* BIAS AT I_HOLD_MIN AND AT I_30
* The first pass runs at the coarse step over both windows and only places the fall spans. The second takes the
* first pass's steps up to the lead of its first fall span, so each fall moves only with the finer steps there.
* A span starts 5 ns ahead of the first pass's fall and ends 10 ns after it, and the second pass ends 12 ns after
* the second fall. A fall outside its span was not taken at the fine step, so it gives no figure. reset reads the
* circuit again, so rselect and ibias are set again before each pass.
foreach run max 30
  let window = window_{$run}
  let current = current_{$run}
  let next = trigger + window + gap
  let end = next + window + 1n
  set window = "$&window"
  set current = "$&current"
  set next = "$&next"
  set end = "$&end"
  set fall_first = 1
  set fall_second = 1
  foreach pass 1 2
    alterparam again = $next
    alterparam fall_first = $fall_first
    alterparam fall_second = $fall_second
    reset
    alter rselect 1e15
    alter ibias dc = $current
    tran 10p $end 0 $&coarse
    let half = 0.5 * v(vdd)[0]
    let rest_level = 0.1 * v(vdd)[0]
    let window = $window
    let start_first = trigger
    let start_second = again
    foreach event first second
      let start = start_{$event}
      let stop = start + window
      let from = start - 1n
      meas tran rest_a max v(va) from=$&from to=$&start
      meas tran rest_out max v(out) from=$&from to=$&start
      meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
      let rest_{$run}_{$event} = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
      let up = stop
      let rising = v(out) * (time ge start) - 10 * (time lt start)
      meas tran up when rising=$&half rise=1
      let down = stop
      let past_up = up + 10p
      let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
      meas tran down when falling=$&half fall=1
      let fired_{$event} = (up lt stop) and (down lt stop)
      let usable_{$event} = rest_{$run}_{$event} and fired_{$event}
      let up_{$event} = up
      let down_{$event} = down
    end
    let paced_{$run}_first = (down_first gt $fall_first + 1n) and (down_first lt $fall_first + fall_span - 1n)
    let paced_{$run}_second = (down_second gt $fall_second + 1n) and (down_second lt $fall_second + fall_span - 1n)
    if ($pass eq 2) or not (usable_first or usable_second)
      break
    end
    if usable_first eq 1
      let fall = down_first - 5n
      set fall_first = "$&fall"
    end
    * Without a second fall to place, the second pass runs over the whole second window as the first did.
    if usable_second eq 1
      let fall = down_second - 5n
      let end = down_second + 12n
      set fall_second = "$&fall"
      set end = "$&end"
    end
  end

  * FIGURES
  * dead_max_ns is held to a minimum, so a missing edge, a pixel not at rest or a fall outside its span gives 0 for
  * that event. At I_30 each of these gives the window, and so does repeat_ns.
  strcmp differs "$run" "max"
  let missing = window * 1e9
  if $differs eq 0
    let missing = 0
  end
  foreach event first second
    let measured = usable_{$event} and paced_{$run}_{$event}
    let measured_{$event} = measured
    let dead_{$run}_{$event}_ns = missing
    if measured eq 1
      let dead_{$run}_{$event}_ns = (down_{$event} - up_{$event}) * 1e9
    end
  end
  let fired_{$run} = fired_first and fired_second
  let window_{$run}_ns = window * 1e9
  let again_{$run}_ns = again * 1e9
  if $differs eq 0
    let dead_max_ns = dead_max_first_ns
    if dead_max_second_ns lt dead_max_ns
      let dead_max_ns = dead_max_second_ns
    end
    print dead_max_ns
  else
    let repeat_ns = window * 1e9
    if measured_first and measured_second
      let repeat_ns = dead_30_second_ns - dead_30_first_ns
    end
    print repeat_ns
  end
  write deadtime_{$run}.raw v(out)
  print dead_{$run}_first_ns dead_{$run}_second_ns window_{$run}_ns again_{$run}_ns fired_{$run}
  print rest_{$run}_first rest_{$run}_second paced_{$run}_first paced_{$run}_second
end
rusage totalcputime
.endc
.end

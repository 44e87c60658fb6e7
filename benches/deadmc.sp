Dead time of the AQR pixel under mismatch at I_30

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger} again={again}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* EVENTS
* The second event is fired a gap after the window of the first has closed, and the row reads it.
.param trigger=10n
.param window=60n
.param gap=5n
.param again={trigger+window+gap}
.csparam finish={again+window+1n}
vtrigger_at trigger_at 0 {trigger}
vagain_at again_at 0 {again}
vwindow_at window_at 0 {window}

* STEP
* Each pace source puts a breakpoint every pace over its event span, the trigger and the rise of OUT, which holds
* the step there to at most pace. Elsewhere coarse caps it at 20 ps, over the falls of OUT too: a span of
* breakpoints over the fall made the run stop with too small a time step at sky130 slow_hot and fast_hot, and at
* sky130 slow_hot a run at 2 ps over the fall moved dead_ns by 0.15 %.
.param pace=10p
.param coarse=20p
.param event_span=2n
.csparam coarse={coarse}
vpace_first pace_first 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})
vpace_second pace_second 0 pulse(0 1 {again-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* TWO EVENTS AT I_30
* The run stops at the end of the second window, and an edge after its window fails its measure.
tran 1p $&finish 0 $&coarse
let half = 0.5 * v(vdd)[0]
let rest_level = 0.1 * v(vdd)[0]
let window = v(window_at)[0]
let start_first = v(trigger_at)[0]
let start_second = v(again_at)[0]

* Each event must find the pixel at rest over the nanosecond before its trigger, or the figure is the window.
* Each edge is taken on a copy of its signal held past the level before the edge's start, because meas when ...
* from= can return a crossing before its from time, and the fall is sought from 10 ps after the rise, because
* meas keeps seven digits of its result. The edge measures stay out of may_fail, so a sample at rest without an
* edge voids its run and fails the row.
foreach event first second
  let start = start_{$event}
  let stop = start + window
  let from = start - 1n
  meas tran rest_a max v(va) from=$&from to=$&start
  meas tran rest_out max v(out) from=$&from to=$&start
  meas tran rest_reset max v(xdut.reset) from=$&from to=$&start
  let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
  let up = stop
  let down = stop
  if rest eq 1
    let rising = v(out) * (time ge start) - 10 * (time lt start)
    meas tran up when rising=$&half rise=1
    let past_up = up + 10p
    let falling = v(out) * (time ge past_up) + 10 * (time lt past_up)
    meas tran down when falling=$&half fall=1
  end
  let fired = (up lt stop) and (down lt stop)
  let rest_{$event} = rest
  let fired_{$event} = fired
  let width_{$event}_ns = window * 1e9
  if fired eq 1
    let width_{$event}_ns = (down - up) * 1e9
  end
end

* FIGURES
* signoff judges the mean plus and minus three sigma of the figure against the row, so the figure is the dead
* time of the second event less the 30 ns that I_30 is set for, and the row holds the spread with the offset at tt
* counted in it.
let fired = fired_first and fired_second
let dead_ns = window * 1e9
if rest_first and rest_second and fired
  let dead_ns = width_second_ns - 30
end
let width_ns = width_second_ns
let window_ns = window * 1e9
print dead_ns width_ns width_first_ns window_ns fired rest_first rest_second
rusage totalcputime
.endc
.end

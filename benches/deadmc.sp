Dead time of the AQR pixel under mismatch at I_30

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

.param trigger=10n
.param window=200n
vtrigger_at trigger_at 0 {trigger}
vwindow_at window_at 0 {window}

* STEP
* The pace source puts a breakpoint every pace over the event span, the trigger and the rise of OUT, which holds
* the step there to at most pace. Elsewhere coarse caps it at 20 ps, over the fall of OUT too: a span of
* breakpoints over the fall made the run stop with too small a time step at sky130 slow_hot and fast_hot, and at
* sky130 slow_hot a run at 2 ps over the fall moved dead_ns by 0.15 %.
.param pace=10p
.param coarse=20p
.param event_span=2n
.csparam coarse={coarse}
vpace_event pace_event 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1

* ONE EVENT AT I_30
* The run stops at the end of the window, and an edge after it fails its measure.
tran 1p 210n 0 $&coarse
let trigger = v(trigger_at)[0]
let half = 0.5 * v(vdd)[0]
let window = v(window_at)[0]
let stop = trigger + window

* REST
* The pixel must be at rest over the nanosecond before the trigger, or the figure is the window.
let start = trigger - 1n
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_level = 0.1 * v(vdd)[0]
let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)

* OUT EDGES
* Each edge is taken on a copy of its signal held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time. The edge measures stay out of
* may_fail, so a sample at rest without an edge voids its run and fails the row.
let up = stop
let down = stop
if rest
  let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
  meas tran up when rising=$&half rise=1
  let falling = v(out) * (time ge up) + 10 * (time lt up)
  meas tran down when falling=$&half fall=1
end
* signoff judges the mean plus and minus three sigma of the figure against the row, so the figure is the dead
* time less the 30 ns that I_30 is set for, and the row holds the spread with the offset at tt counted in it.
let fired = (up lt stop) and (down lt stop)
let dead_ns = window * 1e9
if rest and fired
  let dead_ns = (down - up) * 1e9 - 30
end
let width_ns = (down - up) * 1e9
let window_ns = window * 1e9
print dead_ns width_ns window_ns fired rest
rusage totalcputime
.endc
.end

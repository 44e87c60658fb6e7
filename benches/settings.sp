Dead time of the AQR pixel at the three bias settings

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* ibias starts at I_30; alter moves it to I_40 and I_300 between the runs.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* FIGURES AS NODES
.param trigger=10n
vtrigger_at trigger_at 0 {trigger}
vlevel_40 level_40 0 {i_40}
vlevel_300 level_300 0 {i_300}

* STEP
* The pace source puts a breakpoint every pace over the trigger and the rise of OUT. Elsewhere coarse caps the
* step, over the fall of OUT too, as in deadmc.
.param pace=10p
.param coarse=20p
.param event_span=2n
.csparam coarse={coarse}
vpace_event pace_event 0 pulse(0 1 {trigger-100p} {pace} {pace} {pace} {4*pace} {ceil(event_span/(4*pace))})

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1
* I_30
* Each run is from rest with a window of a third more than its setting. An edge missing from the window, or a
* pixel not at rest over the nanosecond before the trigger, gives the window length.
tran 1p 50n 0 $&coarse
let trigger = v(trigger_at)[0]
let level_40 = v(level_40)[0]
let level_300 = v(level_300)[0]
set current_40 = "$&level_40"
set current_300 = "$&level_300"
let supply = v(vdd)[0]
let half = 0.5 * supply
let rest_level = 0.1 * supply
let start = trigger - 1n
set supply = "$&supply"
set trigger = "$&trigger"
let window = 40n
let stop = trigger + window
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_30 = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
let dead_30_ns = window * 1e9
let fired_30 = rest_30 and (up lt stop) and (down lt stop)
if fired_30
  let dead_30_ns = (down - up) * 1e9
end
let window_30_ns = window * 1e9
print dead_30_ns fired_30 rest_30 window_30_ns

* I_40
alter ibias dc = $current_40
tran 1p 63.5n 0 $&coarse
let trigger = $trigger
let supply = $supply
let half = 0.5 * supply
let rest_level = 0.1 * supply
let start = trigger - 1n
let window = 53.5n
let stop = trigger + window
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_40 = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
let dead_40_ns = window * 1e9
let fired_40 = rest_40 and (up lt stop) and (down lt stop)
if fired_40
  let dead_40_ns = (down - up) * 1e9
end
let window_40_ns = window * 1e9
print dead_40_ns fired_40 rest_40 window_40_ns

* I_300
alter ibias dc = $current_300
tran 1p 410n 0 $&coarse
let trigger = $trigger
let supply = $supply
let half = 0.5 * supply
let rest_level = 0.1 * supply
let start = trigger - 1n
let window = 400n
let stop = trigger + window
meas tran rest_a max v(va) from=$&start to=$&trigger
meas tran rest_out max v(out) from=$&start to=$&trigger
meas tran rest_reset max v(xdut.reset) from=$&start to=$&trigger
let rest_300 = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
let dead_300_ns = window * 1e9
let fired_300 = rest_300 and (up lt stop) and (down lt stop)
if fired_300
  let dead_300_ns = (down - up) * 1e9
end
let window_300_ns = window * 1e9
let trigger_ns = trigger * 1e9
print dead_300_ns fired_300 rest_300 window_300_ns trigger_ns
rusage totalcputime
.endc
.end

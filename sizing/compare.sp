Dead time of the AQR pixel at one VHOLD or one bias current
@HEADER@
.include "@MODEL@"
.include "@SETTINGS@"
.include "@PIXEL@"
.param ve=0.9
* Gear integration: the trapezoidal rule rings on the SPAD coupling and its latch control, and near threshold
* the SG13G2 junction stopped a long run with a timestep too small.
.options rshunt=1e12 method=gear

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
cload out 0 100f

* SOURCES
vsupply vdd 0 {vdd}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})
@HOLD@

.param trigger=@TRIGGER@
vtrigger_at trigger_at 0 {trigger}

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0
* Y and Z are held only by devices that are nearly off at rest, which left the first iteration singular at
* SG13G2 slow_cold and 0.7 uA.
.nodeset v(xdut.y)={vdd} v(xdut.z)={vdd}
.nodeset v(vhold)=@VHOLD@

.control
tran @STEP@ @STOP@ 0 @MAXSTEP@
let trigger = v(trigger_at)[0]
let half = 0.5 * v(vdd)[0]
let stop = @STOP@

* OUT PULSE
* Each edge is taken on a copy of OUT held past the level before the edge's start, because
* meas when ... from= can return a crossing before its from time.
let up = stop
let rising = v(out) * (time ge trigger) - 10 * (time lt trigger)
meas tran up when rising=$&half rise=1
let down = stop
let falling = v(out) * (time ge up) + 10 * (time lt up)
meas tran down when falling=$&half fall=1
if (up lt stop) and (down lt stop)
  let dead_ns = (down - up) * 1e9
  print dead_ns
end

let trigger_ns = trigger * 1e9
let vhold_v = v(vhold)[0]
let half_v = half
write dead.raw v(out)
print trigger_ns vhold_v half_v
.endc
.end

Static current of the AQR pixel at rest

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* The replica has its own supply, so vsupply carries the pixel's current alone.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_30}
vcathode cathode 0 {spad_breakdown+ve}
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd})

* The trigger lies far beyond the run.
.param trigger=1
.param settled=1u
vsettled_at settled_at 0 {settled}

* STEP
* The pace source puts a breakpoint every pace over the rise of RSTN, which sets the state at rest, and coarse caps
* the step elsewhere.
.param pace=10p
.param coarse=10n
.csparam coarse={coarse}
vpace_rstn pace_rstn 0 pulse(0 1 1.9n {pace} {pace} {pace} {4*pace} {ceil(400p/(4*pace))})

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0

.control
set num_threads=1
tran 1p 1.01u 0 $&coarse

let settled = v(settled_at)[0]
let supply = v(vdd)[0]
let calm = 5n
let drawn = -i(vsupply)
meas tran static find drawn at=$&settled

* REST
* A pixel that fires on its own from leakage has no static state, so it reports what it draws on average.
meas tran rest_a find v(va) at=$&settled
meas tran rest_out max v(out) from=$&calm to=$&settled
meas tran rest_reset max v(xdut.reset) from=$&calm to=$&settled
let rest_level = 0.1 * supply
let rest = (rest_a lt rest_level) and (rest_out lt rest_level) and (rest_reset lt rest_level)
meas tran average avg drawn from=$&calm to=$&settled
let static_na = average * 1e9
if rest
  let static_na = static * 1e9
end
* A pixel not at rest has fired on its own.
let fired = 1 - rest
print static_na rest fired
.endc
.end

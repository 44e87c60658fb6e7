Mode case of the AQR pixel

* benches/modes.tcl runs this deck once for every case. It adds the header and the cells, a pace source, and the
* parameters trigger, again, rstn_at, select, stop and maximum_step.

xdut va vhold rstn out vdd 0 aqr_pixel
xspad va cathode spad trigger={trigger} again={again}
xbias vhold bias_supply replica
cload out 0 100f

* SOURCES
* rselect at 1m ties VHOLD to VSS for the shortest setting, and at 1e15 leaves it to the replica.
vsupply vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
ibias vhold 0 {i_hold_min}
rselect vhold 0 {select}
vcathode cathode 0 {spad_breakdown+ve}
* RSTN is low from power-up, and again for rstn_width from rstn_at, both read at half of VDD.
vrstn rstn 0 pwl(0 0 2n 0 2.1n {vdd} {rstn_at-50p} {vdd} {rstn_at+50p} 0 {rstn_at+rstn_width-50p} 0
+ {rstn_at+rstn_width+50p} {vdd})

* FIGURES AS NODES
vexcess_at excess_at 0 {ve}
vseries_at series_at 0 {spad_series}
vlatch_at latch_at 0 {spad_latch}
vwindow_at window_at 0 {select < 1 ? window_min : window_max}
vrstn_width_at rstn_width_at 0 {rstn_width}

.nodeset v(va)=0 v(out)=0 v(xdut.sense)={vdd} v(xdut.dly)=0 v(xdut.dlyb)={vdd} v(xdut.reset)=0 v(xspad.control)=0
.csparam stop={stop}
.csparam maximum_step={maximum_step}

.control
tran 1p $&stop 0 $&maximum_step
write modes.raw v(va) v(out) v(rstn) v(xdut.reset) i(v.xspad.vavalanche) v(excess_at) v(series_at) v(latch_at) v(window_at) v(rstn_width_at)
.endc
.end

* Starved inverter delay into the MOS capacitor load, @KIT@ at tt and @CURRENT@ A

@HEADER@
.include "@MOSCAP_P@"
.include "@STARVED@"

vsupply supply 0 {vdd}

* BIAS
ibias vp 0 @CURRENT@
xreplica vp vp supply supply @REPLICA@

* INVERTER INTO ITS LOAD
vinverter supply_inverter 0 {vdd}
vin in 0 pwl(0 {vdd} @EDGE@ {vdd} @EDGE_END@ 0)
xstarved in out vp supply_inverter 0 prim_starved
xload out supply 0 prim_moscap_p

.control
set numdgt=10
tran @STEP@ @STOP@ 0 @MAXSTEP@
meas tran vp_v find v(vp) at=@EDGE@
meas tran out_start find v(out) at=@EDGE@
meas tran delay trig v(in) val=@HALF@ fall=1 targ v(out) val=@HALF@ rise=1
meas tran crossing when v(out)=@HALF@ rise=1
meas tran charge integ i(vinverter) from=@EDGE@ to=crossing
meas tran vp_least min v(vp) from=@EDGE@ to=crossing
let current_mean = -charge / (crossing - @EDGE@)
print vp_v vp_least out_start delay current_mean
.endc

.end

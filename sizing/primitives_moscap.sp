* Gate capacitance of the MOS capacitors, @KIT@ at tt

@HEADER@
.include "@MOSCAP_P@"
.include "@MOSCAP_N@"

vsupply supply 0 {vdd}

* MOSCAP_P, SOURCE, DRAIN AND WELL AT VDD
vp_zero gate_p_zero 0 0 ac 1
vp_vdd gate_p_vdd 0 {vdd} ac 1
xp_zero gate_p_zero supply 0 prim_moscap_p
xp_vdd gate_p_vdd supply 0 prim_moscap_p

* MOSCAP_N, SOURCE, DRAIN AND BODY AT VSS
vn_zero gate_n_zero 0 0 ac 1
vn_vdd gate_n_vdd 0 {vdd} ac 1
xn_zero gate_n_zero 0 0 prim_moscap_n
xn_vdd gate_n_vdd 0 0 prim_moscap_n

* MOSCAP_P OVER THE SWING OF THE STARVED INVERTER
vp_ramp gate_p_ramp 0 pwl(0 0 @RAMP@ @HALF@)
xp_ramp gate_p_ramp supply 0 prim_moscap_p

.control
set numdgt=10

ac lin 1 @FREQUENCY@ @FREQUENCY@
let omega = 2 * pi * @FREQUENCY@
let p_zero = -imag(i(vp_zero)) / omega
let p_vdd = -imag(i(vp_vdd)) / omega
let n_zero = -imag(i(vn_zero)) / omega
let n_vdd = -imag(i(vn_vdd)) / omega
print p_zero p_vdd n_zero n_vdd

* A slower run shows that the channel keeps up at the measuring frequency.
ac lin 1 @SLOW@ @SLOW@
let omega = 2 * pi * @SLOW@
let p_zero_slow = -imag(i(vp_zero)) / omega
let p_vdd_slow = -imag(i(vp_vdd)) / omega
let n_zero_slow = -imag(i(vn_zero)) / omega
let n_vdd_slow = -imag(i(vn_vdd)) / omega
print p_zero_slow p_vdd_slow n_zero_slow n_vdd_slow

* The charge over the ramp gives the mean capacitance from 0 V to VDD/2.
tran @RAMP_STEP@ @RAMP@
meas tran p_charge integ i(vp_ramp) from=0 to=@RAMP@
let p_swing = -p_charge / @HALF@
print p_swing
.endc

.end

SPAD trigger during the dead time, with the anode held at vdd
@HEADER@
.include @MODEL@
.param ve=@VE@

xspad anode cathode spad trigger=1n
vanode anode 0 {vdd}
vcathode cathode 0 {spad_breakdown+ve}

.control
tran 1p 2n 0 10p
let magnitude = abs(i(v.xspad.vavalanche))
meas tran largest max magnitude from=0.9n to=1.1n
let dead = largest
* The control's peak shows that the trigger reached the switch.
let closed = vecmax(v(xspad.control))
let anode = v(anode)[0]
print dead
print closed
print anode
.endc
.end

Quench run with OUT rising after the trigger
* OUT rises from 0 at 1.2 ns to 1.8 V at 1.4 ns, so it crosses 0.9 V, half of a 1.8 V supply, at 1.3 ns.
* That is 300 ps after the trigger at 1 ns.
vout out 0 pwl(0 0 1.2n 0 1.4n 1.8)

.control
tran 10p 3n 0 20p
write quench.raw v(out)
.endc
.end

Dead-time run at I_30 with a longer second pulse
vout out 0 pwl(0 0 1n 0 1.1n 1.8 3n 1.8 3.1n 0 5n 0 5.1n 1.8 7.2n 1.8 7.3n 0)

.control
tran 10p 10n 0 20p
meas tran dead_first trig v(out) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran dead_second trig v(out) val=0.9 rise=2 targ v(out) val=0.9 fall=2
let dead_30_first_ns = dead_first * 1e9
let dead_30_second_ns = dead_second * 1e9
let repeat_ns = dead_30_second_ns - dead_30_first_ns
let window_30_ns = 10
let again_30_ns = 4
let rest_30_first = 1
let rest_30_second = 1
let paced_30_first = 1
let paced_30_second = 1
print repeat_ns dead_30_first_ns dead_30_second_ns window_30_ns again_30_ns
print rest_30_first rest_30_second paced_30_first paced_30_second
write deadtime_30.raw v(out)
.endc
.end

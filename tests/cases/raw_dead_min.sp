Dead-time run with a narrow pulse first
vout out 0 pwl(0 0 1n 0 1.1n 1.8 2.1n 1.8 2.2n 0 5n 0 5.1n 1.8 8.1n 1.8 8.2n 0)

.control
tran 10p 10n 0 20p
meas tran dead_first trig v(out) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran dead_second trig v(out) val=0.9 rise=2 targ v(out) val=0.9 fall=2
let dead_min_first_ns = dead_first * 1e9
let dead_min_second_ns = dead_second * 1e9
let dead_min_ns = dead_min_second_ns
let window_min_ns = 10
let trigger_ns = 0
let again_min_ns = 4
let rest_min_first = 1
let rest_min_second = 1
let paced_min_first = 1
let paced_min_second = 1
print trigger_ns dead_min_ns dead_min_first_ns dead_min_second_ns window_min_ns again_min_ns
print rest_min_first rest_min_second paced_min_first paced_min_second
write deadtime_min.raw v(out)
.endc
.end

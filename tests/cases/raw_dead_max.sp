Dead-time run with a wide pulse first
vout out 0 pwl(0 0 1n 0 1.1n 1.8 7.1n 1.8 7.2n 0 8n 0 8.1n 1.8 9.1n 1.8 9.2n 0)

.control
tran 10p 10n 0 20p
meas tran dead_first trig v(out) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran dead_second trig v(out) val=0.9 rise=2 targ v(out) val=0.9 fall=2
let dead_max_first_ns = dead_first * 1e9
let dead_max_second_ns = dead_second * 1e9
let dead_max_ns = dead_max_second_ns
let window_max_ns = 20
let again_max_ns = 7.5
let rest_max_first = 1
let rest_max_second = 1
let paced_max_first = 1
let paced_max_second = 1
print dead_max_ns dead_max_first_ns dead_max_second_ns window_max_ns again_max_ns
print rest_max_first rest_max_second paced_max_first paced_max_second
write deadtime_max.raw v(out)
.endc
.end

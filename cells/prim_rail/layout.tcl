# An NMOS from a VDD rail to a VSS rail, each joined on a lane beside the device.
set device [vanq::device device -type n -w 1.0 -l 0.5]
set box [dict get $device bbox]
set left [vanq::lane $box left 0]
set right [vanq::lane $box right 0]
set span [list -origin [list $left 0] -length [expr {$right - $left}]]
set vss [vanq::rail vss -type p {*}$span -below $device]
set vdd [vanq::rail vdd -type n {*}$span -strap 1 -above $device]

set terminals [dict get $device terminals]
vanq::jog [dict get $terminals S] [dict get $vss terminals rail] $left m1
vanq::jog [dict get $terminals D] [dict get $vdd terminals rail] $right m1

vanq::label G m2 [dict get $terminals G]
vanq::label VDD m1 [dict get $vdd terminals rail]
vanq::label VSS m1 [dict get $vss terminals rail]

# The pixel's M5 over M6, and M7 below, at the sizes of its size table.
source [file join $vanq::home sizing tables.tcl]
set sizes [sizing::sizes [vanq::kit]]
foreach device {m5 m6 m7} {
    set size [sizing::device $sizes $device]
    set $device [list [expr {[dict get $size w] / [dict get $size fingers]}] [dict get $size l] [dict get $size fingers]]
}

set starved [vanq::starved starved -starve p -starve_p $m5 -up $m6 -down $m7]
lassign [dict get $starved bbox] x0 - x1 -
set vdd [vanq::rail vdd -type n -origin [list $x0 0] -length [expr {$x1 - $x0}] -above $starved]
set terminals [dict get $starved terminals]
vanq::jog [dict get $terminals VDD] [dict get $vdd terminals rail] [vanq::lane [dict get $starved bbox] left 1] m1
# The VSS lane lies inside the ring.
set lane [vanq::lane [dict get $starved bbox] right 1]
set inside [vanq::bounds [concat [vanq::since 0] [list [vanq::grown [list $lane 0 $lane 0] [vanq::rule via1.size] 0]]]]
set ring [vanq::ring ring -type p -around [dict create name starved bbox $inside well [dict get $vdd well]]]
vanq::jog [dict get $terminals VSS] [dict get $ring terminals bottom] $lane m1

foreach net {IN OUT VP} {
    vanq::label $net m2 [dict get $terminals $net]
}
vanq::label VDD m1 [dict get $vdd terminals rail]
vanq::label VSS m1 [dict get $ring terminals bottom]

# The pixel's M8, at the size of its size table.
source [file join $vanq::home sizing tables.tcl]
set size [sizing::device [sizing::sizes [vanq::kit]] m8]

set capacitor [vanq::moscap capacitor -type p -w [expr {[dict get $size w] / [dict get $size fingers]}] \
    -l [dict get $size l] -fingers [dict get $size fingers]]
set ring [vanq::ring ring -type p -around $capacitor]

vanq::label G m2 [dict get $capacitor terminals G]
vanq::label VDD m2 [dict get $capacitor terminals SD]
vanq::label VSS m1 [dict get $ring terminals bottom]

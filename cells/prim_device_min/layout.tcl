# The narrowest contacted device of the kit, as the faulted M4 of the pixel will be.
set device [vanq::device device -type n -w [vanq::rule device.contacted_width] -l [vanq::rule poly.width]]
set ring [vanq::ring ring -type p -around $device]

foreach net {G D S} {
    vanq::label $net m2 [dict get $device terminals $net]
}
vanq::label VSS m1 [dict get $ring terminals bottom]

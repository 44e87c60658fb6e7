# Two low-threshold fingers, as the pixel's Inv1 NMOS is drawn on sky130.
set device [vanq::device device -type n -threshold low -w 1.0 -l 0.15 -fingers 2]
set ring [vanq::ring ring -type p -around $device]

foreach net {G D S} {
    vanq::label $net m2 [dict get $device terminals $net]
}
vanq::label VSS m1 [dict get $ring terminals bottom]

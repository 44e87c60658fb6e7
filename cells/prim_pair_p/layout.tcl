set pair [vanq::pair pair -type p -w 2.0 -l 0.5 -fingers 2 -dummies 1]
set well [vanq::ring well -type n -around $pair]
set ring [vanq::ring ring -type p -around $well]

foreach net {GA GB DA DB S} {
    vanq::label $net m2 [dict get $pair terminals $net]
}
vanq::label VDD m1 [dict get $well terminals bottom]
vanq::label VSS m1 [dict get $ring terminals bottom]

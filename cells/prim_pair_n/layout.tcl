set pair [vanq::pair pair -type n -w 2.0 -l 0.5 -fingers 2 -dummies 1]
set ring [vanq::ring ring -type p -around $pair]

foreach net {GA GB DA DB S} {
    vanq::label $net m2 [dict get $pair terminals $net]
}
vanq::label VSS m1 [dict get $ring terminals bottom]

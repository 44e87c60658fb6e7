set capacitor [vanq::moscap capacitor -type n -w 2.0 -l 2.0 -fingers 2]
set ring [vanq::ring ring -type p -around $capacitor]

vanq::label G m2 [dict get $capacitor terminals G]
vanq::label SD m2 [dict get $capacitor terminals SD]
vanq::label VSS m1 [dict get $ring terminals bottom]

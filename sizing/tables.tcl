namespace eval sizing {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    if {[file join $root vanq] ni $::auto_path} { lappend ::auto_path [file join $root vanq] }
    package require vanq
}

proc sizing::read_lines {file words handler} {
    if {![file readable $file]} { error "sizing: no table $file" }
    vanq::read_data $file $words $handler "sizing: "
}

proc sizing::number {value what} {
    if {![string is double -strict $value]} { error "$what is not a number: '$value'" }
    return $value
}

# SIZE TABLES
proc sizing::size_file {kit} {
    variable root
    file join $root cells aqr_pixel sizes_$kit.tcl
}

proc sizing::sizes {kit {file ""}} {
    variable loading
    if {$file eq ""} { set file [size_file $kit] }
    set loading [dict create devices {} replica ""]
    read_lines $file {device replica} sizing::size_line
    if {[dict get $loading replica] eq ""} { error "sizing: [file tail $file] has no replica line" }
    foreach name {m1 m2 m3 m4 m5 m6 m7 m8 m9 m10 m11 m12 m13 m14 m15 inv1_p inv1_n inv2_p inv2_n inv3_p inv3_n nand1_p nand1_n} {
        if {![dict exists $loading devices $name]} { error "sizing: [file tail $file] has no device $name" }
    }
    return $loading
}

proc sizing::size_line {word args} {
    variable loading
    switch $word {
        device {
            if {[llength $args] ni {4 5}} { error "device takes a name, type, width, length and optional fingers" }
            lassign $args name type width length fingers
            if {$fingers eq ""} { set fingers 1 }
            if {$type ni {nmos nmos_lvt pmos}} { error "device $name: type is nmos, nmos_lvt or pmos, not '$type'" }
            if {[dict exists $loading devices $name]} { error "device $name is given twice" }
            foreach value [list $width $length $fingers] what {width length fingers} {
                number $value "device $name $what"
                if {$value <= 0} { error "device $name: $what must be above 0" }
            }
            if {$fingers != int($fingers)} { error "device $name: fingers must be a whole number" }
            dict set loading devices $name [dict create type $type w $width l $length fingers [expr {int($fingers)}]]
        }
        replica {
            if {[llength $args] != 1} { error "replica takes the number of copies of M5" }
            set count [number [lindex $args 0] "replica"]
            if {$count < 1 || $count != int($count)} { error "replica must be a whole number of copies" }
            dict set loading replica [expr {int($count)}]
        }
    }
}

proc sizing::device {sizes name} {
    if {![dict exists $sizes devices $name]} { error "sizing: no device $name in the size table" }
    dict get $sizes devices $name
}

# Diffusion follows the regions of vanq::device: source and drain alternate from a source at the left end,
# the end regions reach past the contact and each inner region holds one contact between two gates.
proc sizing::diffusion {width fingers} {
    set outer [expr {max([vanq::rule diff.gate_overhang],
        [vanq::rule contact.gate_space] + [vanq::rule contact.size] + [vanq::rule contact.diff_enclosure])}]
    set inner [expr {[vanq::rule contact.size] + 2 * [vanq::rule contact.gate_space]}]
    set finger [expr {double($width) / $fingers}]
    set totals {as 0.0 ps 0.0 ad 0.0 pd 0.0}
    for {set region 0} {$region <= $fingers} {incr region} {
        set length [expr {$region == 0 || $region == $fingers ? $outer : $inner}]
        set side [expr {$region % 2 ? "d" : "s"}]
        dict set totals a$side [expr {[dict get $totals a$side] + $finger * $length}]
        dict set totals p$side [expr {[dict get $totals p$side] + 2 * ($finger + $length)}]
    }
    return $totals
}

# DEVICE TABLES
proc sizing::device_file {kit} {
    variable root
    file join $root sizing devices_$kit.tcl
}

proc sizing::devices {kit {file ""}} {
    variable loading
    if {$file eq ""} { set file [device_file $kit] }
    set loading [dict create geometry {} values {} curves {}]
    read_lines $file {geometry value curve} sizing::device_line
    if {![dict size [dict get $loading values]]} { error "sizing: [file tail $file] holds no values" }
    return $loading
}

proc sizing::device_line {word args} {
    variable loading
    switch $word {
        geometry {
            if {[llength $args] != 5} { error "geometry takes a name, type, width, length and fingers" }
            lassign $args name type width length fingers
            foreach value [list $width $length $fingers] what {width length fingers} { number $value "geometry $name $what" }
            dict set loading geometry $name [dict create type $type w $width l $length fingers $fingers]
        }
        value {
            if {[llength $args] != 3} { error "value takes a corner, a name and a number" }
            lassign $args corner name value
            dict set loading values $corner $name [number $value "value $corner $name"]
        }
        curve {
            if {[llength $args] != 3} { error "curve takes a corner, a name and a list of x y pairs" }
            lassign $args corner name points
            if {[llength $points] < 4 || [llength $points] % 2} { error "curve $corner $name needs x y pairs" }
            foreach point $points { number $point "curve $corner $name" }
            dict set loading curves $corner $name $points
        }
    }
}

# A device table is held to the size table it was made from, so a size change cannot leave it stale.
proc sizing::check_current {sizes table} {
    dict for {name geometry} [dict get $table geometry] {
        # The replica is copies of M5, as many as the size table's replica line.
        if {$name eq "replica"} {
            set m5 [device $sizes m5]
            dict set sizes devices replica [dict create type pmos w [dict get $m5 w] l [dict get $m5 l] fingers [dict get $sizes replica]]
        }
        if {![dict exists $sizes devices $name]} {
            error "sizing: the device table was made for a device $name that the size table no longer has"
        }
        set size [dict get $sizes devices $name]
        foreach key {type w l fingers} {
            set made [dict get $geometry $key]
            set now [dict get $size $key]
            if {$key eq "type" ? $made ne $now : $made != $now} {
                error "sizing: the device table was made for $name $key $made, the size table has $now; run make characterise"
            }
        }
    }
}

proc sizing::value {table corner name} {
    if {![dict exists $table values $corner $name]} { error "sizing: the device table has no $name at $corner" }
    dict get $table values $corner $name
}

proc sizing::curve {table corner name} {
    if {![dict exists $table curves $corner $name]} { error "sizing: the device table has no curve $name at $corner" }
    dict get $table curves $corner $name
}

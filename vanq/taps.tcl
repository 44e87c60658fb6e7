namespace eval vanq {}

# Space kept between a ring and whatever it encloses.
proc vanq::ring_clearance {} {
    set spaces [list [rule diff.space] [rule m1.space] [rule poly.tap_space]]
    foreach key {gate.tap_space local.space} {
        if {[has_rule $key]} { lappend spaces [rule $key] }
    }
    up [most {*}$spaces]
}

# A closed tap ring, contacted and strapped in metal 1. An n ring sits in an n-well that covers all it encloses.
proc vanq::ring {name args} {
    variable shapes
    set mark [llength $shapes]
    set opt [options {type required enclose {} around {}} $args]
    set type [dict get $opt type]
    if {$type ni {n p}} { error "vanq: -type must be n or p, not '$type'" }
    set clear [ring_clearance]
    if {[dict get $opt around] ne ""} {
        set inside [dict get $opt around]
        if {[dict get $opt enclose] ne ""} { error "vanq: give -enclose or -around, not both" }
        lassign [dict get $inside bbox] x0 y0 x1 y1
        set box [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
        if {[dict exists $inside well]} {
            if {$type ne "p"} { error "vanq: the n ring $name can't enclose the n-well of [dict get $inside name]" }
            set well [grown [dict get $inside well] [rule nwell.ptap_space] [rule nwell.ptap_space]]
            set box [bounds [list $box $well]]
        }
    } else {
        set box [dict get $opt enclose]
        if {[llength $box] != 4} {
            error "vanq: -enclose takes a box of four numbers, x0 y0 x1 y1, not '$box'"
        }
        gridded "-enclose box" {*}$box
        lassign $box x0 y0 x1 y1
        set box [list [expr {$x0 - $clear}] [expr {$y0 - $clear}] [expr {$x1 + $clear}] [expr {$y1 + $clear}]]
    }
    set box [lmap value $box { on_grid $value }]
    lassign $box x0 y0 x1 y1

    set cut [rule contact.size]
    set enclosure [rule contact.tap_enclosure]
    set end [rule contact.tap_enclosure_end]
    set width [up [expr {$cut + 2 * $enclosure}]]
    set outside [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
    lassign $outside u0 v0 u1 v1

    set tap [dict get {n ntap p ptap} $type]
    set contact [dict get {n ntap_contact p ptap_contact} $type]
    rect $tap $u0 $v0 $u1 $y0
    rect $tap $u0 $y1 $u1 $v1
    rect $tap $u0 $y0 $x0 $y1
    rect $tap $x1 $y0 $u1 $y1

    # CONTACTS
    # The side rows stop a contact space short of the top and bottom rows.
    set a [expr {$v0 + $enclosure}]
    set b [expr {$v1 - $enclosure - $cut}]
    set bottom [contact $contact [list [expr {$u0 + $end}] $a [expr {$u1 - $end}] [expr {$a + $cut}]]]
    set top [contact $contact [list [expr {$u0 + $end}] $b [expr {$u1 - $end}] [expr {$b + $cut}]]]
    set low [expr {$a + $cut + [most [rule contact.space] [local_contact_space]]}]
    set high [expr {$b - [most [rule contact.space] [local_contact_space]]}]
    set c [expr {$u0 + $enclosure}]
    set d [expr {$u1 - $enclosure - $cut}]
    set left [contact $contact [list $c $low [expr {$c + $cut}] $high]]
    set right [contact $contact [list $d $low [expr {$d + $cut}] $high]]

    # STRAP
    if {[has_layer local]} {
        rect local $c $a [expr {$c + $cut}] [expr {$b + $cut}]
        rect local $d $a [expr {$d + $cut}] [expr {$b + $cut}]
    }
    set m1_left [list [lindex $left 0] [lindex $bottom 1] [lindex $left 2] [lindex $top 3]]
    set m1_right [list [lindex $right 0] [lindex $bottom 1] [lindex $right 2] [lindex $top 3]]
    rect m1 {*}$m1_left
    rect m1 {*}$m1_right

    set drawn [bounds [since $mark]]
    set result [dict create name $name type $type bbox $drawn inner $box \
        terminals [dict create bottom $bottom top $top left $m1_left right $m1_right]]
    if {$type eq "n"} {
        set enclose [rule nwell.ntap_enclosure]
        set well [grown $outside $enclose $enclose]
        rect nwell {*}$well
        dict set result well $well
        dict set result bbox [bounds [list $drawn $well]]
    }
    return $result
}

proc vanq::local_contact_space {} {
    expr {[has_layer local] ? [rule local_contact.space] : 0}
}

# RAIL
# A horizontal tap strip under metal 1, its contact row one area that Magic cuts at the kit's contact pitch. An n
# rail sits in an n-well of its own. -above or -below places it against another primitive's box, and a well that
# primitive holds is joined to an n rail's well and kept clear of a p rail's tap.
proc vanq::rail {name args} {
    variable shapes
    variable rounding
    set mark [llength $shapes]
    set opt [options {type required length required width "" origin {0 0} strap 0 above {} below {}} $args]
    set type [dict get $opt type]
    if {$type ni {n p}} { error "vanq: -type must be n or p, not '$type'" }
    lassign [rail_checks $opt] width length strap
    if {[llength [dict get $opt origin]] != 2} { error "vanq: -origin takes x y, not '[dict get $opt origin]'" }
    gridded origin {*}[dict get $opt origin]
    lassign [dict get $opt origin] x0 y0

    # CROSS SECTION
    set cut [rule contact.size]
    set enclosure [rule contact.tap_enclosure]
    set end [rule contact.tap_enclosure_end]
    set via [rule via1.size]
    set metal [most [expr {$cut + 2 * [rule m1.cut_enclosure]}] [rule m1.width]]
    if {$strap} { set metal [most $metal [expr {$via + 2 * [rule via1.m1_enclosure]}]] }
    set metal [expr {2 * [half $metal]}]
    set strap_height [expr {2 * [half [most [rule m2.width] [expr {$via + 2 * [rule via1.m2_enclosure_end]}]]]}]
    set well_reach [most [expr {$width / 2.0 + [rule nwell.ntap_enclosure]}] [half [rule nwell.width]]]
    set reach [expr {[most $width $metal [expr {$strap ? $strap_height : 0}]] / 2.0}]

    # PLACEMENT
    set against [dict get $opt above]
    set side above
    if {[dict get $opt below] ne ""} {
        if {$against ne ""} { error "vanq: give -above or -below, not both" }
        set against [dict get $opt below]
        set side below
    }
    if {$against ne ""} { set y0 [rail_place $type $width $reach $strap $well_reach $against $side] }
    set y1 [expr {$y0 + $width}]
    set x1 [expr {$x0 + $length}]
    set middle [expr {$y0 + [half $width]}]

    # TAP AND CONTACTS
    set tap [dict get {n ntap p ptap} $type]
    set contact [dict get {n ntap_contact p ptap_contact} $type]
    rect $tap $x0 $y0 $x1 $y1
    contact $contact [list [expr {$x0 + $end}] [expr {$y0 + $enclosure}] [expr {$x1 - $end}] [expr {$y1 - $enclosure}]]
    set rail [rect m1 $x0 [expr {$middle - $metal / 2.0}] $x1 [expr {$middle + $metal / 2.0}]]
    set terminals [dict create rail $rail]

    # STRAP
    if {$strap} {
        dict set terminals strap [rect m2 $x0 [expr {$middle - $strap_height / 2.0}] $x1 [expr {$middle + $strap_height / 2.0}]]
        set pitch [expr {$via + [rule via1.space]}]
        set usable [expr {$length - 2 * [rule via1.m1_enclosure_end] - $via}]
        set count [expr {int($usable / $pitch + $rounding) + 1}]
        set first [on_grid [expr {($x0 + $x1) / 2.0 - ($count - 1) * $pitch / 2.0}]]
        for {set index 0} {$index < $count} {incr index} {
            via [on_grid [expr {$first + $index * $pitch}]] [on_grid $middle] -direction horizontal
        }
    }

    set drawn [bounds [since $mark]]
    set result [dict create name $name type $type bbox $drawn terminals $terminals]
    if {$type eq "n"} {
        set grow [expr {$well_reach - $width / 2.0}]
        set well [grown [list $x0 $y0 $x1 $y1] [up $grow] [up $grow]]
        if {$against ne "" && [dict exists $against well]} { set well [bounds [list $well [dict get $against well]]] }
        rect nwell {*}$well
        dict set result well $well
        dict set result bbox [bounds [list $drawn $well]]
    }
    return $result
}

proc vanq::rail_checks {opt} {
    variable rounding
    set cut [rule contact.size]
    set enclosure [rule contact.tap_enclosure]
    set end [rule contact.tap_enclosure_end]
    set width [dict get $opt width]
    if {$width eq ""} { set width [up [expr {$cut + 2 * $enclosure}]] }
    gridded "rail width" $width
    if {$width < $cut + 2 * $enclosure - $rounding * [rule grid]} {
        error "vanq: rail width $width um is below [kit]'s contact.size plus twice contact.tap_enclosure, [format %g [expr {$cut + 2 * $enclosure}]] um ([source contact.size], [source contact.tap_enclosure])"
    }
    set length [dict get $opt length]
    gridded "rail length" $length
    set strap [dict get $opt strap]
    if {$strap ni {0 1}} { error "vanq: rail -strap must be 0 or 1, not '$strap'" }
    set least [up [most [expr {$cut + 2 * $end}] [expr {[rule m1.area] / [rule m1.width]}]]]
    set rules "contact.tap_enclosure_end ([source contact.tap_enclosure_end]) and m1.area ([source m1.area])"
    if {$strap} {
        set least [most $least [expr {[rule via1.size] + 2 * [rule via1.m1_enclosure_end]}]]
        append rules " and via1.m1_enclosure_end ([source via1.m1_enclosure_end])"
    }
    if {$length < $least - $rounding * [rule grid]} {
        error "vanq: rail length $length um is below [kit]'s least of [format %g $least] um, set by $rules"
    }
    list $width $length $strap
}

# The middle of a rail against the box of another primitive, a well of which an n rail joins and a p rail's tap
# keeps clear. A primitive with no well is taken to hold NMOS diffusion anywhere in its box.
proc vanq::rail_place {type width reach strap well_reach against side} {
    if {![dict exists $against bbox]} { error "vanq: -$side takes the result of a primitive" }
    set spaces [list [expr {[rule m1.space] + $reach}] [expr {[rule diff.space] + $width / 2.0}]]
    if {$strap} { lappend spaces [expr {[rule m2.space] + $reach}] }
    lassign [dict get $against bbox] - b0 - b1
    set edge [expr {$side eq "above" ? $b1 : $b0}]
    if {[dict exists $against well]} {
        lassign [dict get $against well] - w0 - w1
        if {$type eq "p"} {
            set well_edge [expr {$side eq "above" ? $w1 : $w0}]
            set distance [expr {($well_edge - $edge) * ($side eq "above" ? 1 : -1)}]
            lappend spaces [expr {$distance + [rule nwell.ptap_space] + $width / 2.0}]
        }
    } elseif {$type eq "n"} {
        lappend spaces [expr {[rule nwell.ndiff_space] + $well_reach}]
    }
    set offset [up [most {*}$spaces]]
    set middle [expr {$side eq "above" ? $edge + $offset : $edge - $offset}]
    on_grid [expr {$middle - $width / 2.0}]
}

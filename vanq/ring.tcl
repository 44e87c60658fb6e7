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

namespace eval vanq {}

# CHECKS

proc vanq::device_checks {opt} {
    set caller [namespace tail [lindex [info level -1] 0]]
    set type [dict get $opt type]
    if {$type ni {n p}} { error "vanq: -type must be n or p, not '$type'" }
    channel $caller $type [dict get $opt threshold]
    at_least [dict get $opt w] device.contacted_width "width w"
    at_least [dict get $opt l] poly.width "length l"
    if {[llength [dict get $opt origin]] != 2} { error "vanq: -origin takes x y, not '[dict get $opt origin]'" }
    gridded origin {*}[dict get $opt origin]
    set fingers [dict get $opt fingers]
    if {![string is integer -strict $fingers] || $fingers < 1} { error "vanq: -fingers must be a whole number of 1 or more, not '$fingers'" }
    set dummies [dict get $opt dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} { error "vanq: -dummies must be a whole number of 0 or more, not '$dummies'" }
}

# Dummy gates sit at both ends, with the gate and the outer diffusion on the net of the end region, so the
# dummy has one net on all three terminals and draws no current.
proc vanq::with_dummies {gates regions dummies} {
    set left [lindex $regions 0]
    set right [lindex $regions end]
    for {set index 0} {$index < $dummies} {incr index} {
        set gates [list "" {*}$gates ""]
        set regions [list $left {*}$regions $right]
    }
    list $gates $regions
}

# PUBLIC

# With -flip 1 the device is mirrored about its origin's horizontal line: region tracks above, gate tracks below.
proc vanq::device {name args} {
    set opt [options {type required w required l required fingers 1 dummies 0 origin {0 0} threshold standard flip 0 height 0 region_tracks {} gate_tracks {}} $args]
    device_checks $opt
    set flip [dict get $opt flip]
    if {$flip ni {0 1}} { error "vanq: device -flip must be 0 or 1, not '$flip'" }
    number [dict get $opt height] "vanq: device -height"
    foreach {key terminals} {region_tracks {S D} gate_tracks {G}} {
        set given [dict get $opt $key]
        if {[llength $given] % 2} { error "vanq: device -$key takes terminal and place pairs, not '$given'" }
        foreach terminal [dict keys $given] {
            if {$terminal ni $terminals} { error "vanq: device -$key names $terminal, which is not one of [join $terminals {, }]" }
        }
    }
    set gates {}
    set regions {S}
    for {set index 0} {$index < [dict get $opt fingers]} {incr index} {
        lappend gates G
        lappend regions [expr {$index % 2 ? "S" : "D"}]
    }
    lassign [with_dummies $gates $regions [dict get $opt dummies]] gates regions
    if {!$flip} { return [row $name $opt $gates $regions] }
    set axis [lindex [dict get $opt origin] 1]
    set result [flipped $axis { row $name $opt $gates $regions }]
    foreach key {bbox keepout diffusion} {
        dict set result $key [mirrored [dict get $result $key] $axis]
    }
    dict set result terminals [dict map {net box} [dict get $result terminals] { mirrored $box $axis }]
    return $result
}

# Mirrored about a dummy at the centre, so both devices share one gate centroid, and each has one finger at an
# outer end and one beside the centre dummy. The outer half holds pairs of fingers around a shared drain, with a
# single finger of A on its own drain at the end and one of B at the centre where the count per device is 2 mod 4.
proc vanq::pair {name args} {
    set opt [options {type required w required l required fingers 2 dummies 1 origin {0 0} threshold standard} $args]
    device_checks $opt
    set fingers [dict get $opt fingers]
    if {$fingers % 2} {
        error "vanq: pair -fingers must be even, because each half of the pair holds half of every device, not $fingers"
    }

    # OUTER HALF
    set count [expr {$fingers / 2}]  ;# fingers of each device in one half
    if {$count % 2} {
        set gates {GA}
        set regions {DA S}
        set sides {B A}
    } else {
        set gates {}
        set regions {S}
        set sides {A B}
    }
    for {set unit 0} {$unit < $count - $count % 2} {incr unit} {
        set side [lindex $sides [expr {$unit % 2}]]
        lappend gates G$side G$side
        lappend regions D$side S
    }
    if {$count % 2} {
        lappend gates GB
        lappend regions DB
    }

    # MIRROR ABOUT THE CENTRE DUMMY
    set gates [list {*}$gates "" {*}[lreverse $gates]]
    set regions [list {*}$regions {*}[lreverse $regions]]
    lassign [with_dummies $gates $regions [dict get $opt dummies]] gates regions
    row $name $opt $gates $regions
}

# The gate is one plate. Source and drain join at both ends of their tracks as the other plate, and a PMOS
# capacitor's n-well tap, a strapped rail under the tracks, joins them too. An NMOS capacitor's body is the
# substrate, which these kits leave at VSS.
proc vanq::moscap {name args} {
    set opt [options {type required w required l required fingers 1 origin {0 0}} $args]
    set device [device $name {*}$args]
    set terminals [dict get $device terminals]
    set plate [dict get $terminals S]
    set tracks [list $plate]
    if {[dict exists $terminals D]} { lappend tracks [dict get $terminals D] }

    if {[dict get $opt type] eq "p"} {
        set well [grown [dict get $device diffusion] [rule nwell.pdiff_enclosure] [rule nwell.pdiff_enclosure]]
        lassign $plate x0 - x1 -
        set tap [rail $name.tap -type n -strap 1 -origin [list $x0 0] -length [on_grid [expr {$x1 - $x0}]] \
            -below [dict create bbox [bounds [list [dict get $device bbox] $well]] well $well]]
        lappend tracks [dict get $tap terminals strap]
        dict set device well [dict get $tap well]
    }

    # PLATE
    lassign [bounds $tracks] x0 y0 x1 y1
    set width [expr {2 * [half [rule m2.width]]}]
    rect m2 $x0 $y0 [expr {$x0 + $width}] $y1
    rect m2 [expr {$x1 - $width}] $y0 $x1 $y1
    dict set device terminals [dict create G [dict get $terminals G] SD $plate]
    dict set device bbox [bounds [concat [list [dict get $device bbox] [list $x0 $y0 $x1 $y1]] \
        [expr {[dict exists $device well] ? [list [dict get $device well]] : {}}]]]
    return $device
}

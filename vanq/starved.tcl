namespace eval vanq {}

# A stack is one row: each finger is a starving device and an inverter device in series, mirrored finger by
# finger so that neighbours share their supply or output, and the inner node between the two has no contact.
# The NMOS row lies at the origin and the PMOS row above it in an n-well, IN joined on the left and OUT on the
# right.
proc vanq::starved {name args} {
    variable shapes
    set mark [llength $shapes]
    set opt [options {starve p starve_p {} up required down required starve_n {} origin {0 0}} $args]
    set starve [dict get $opt starve]
    if {$starve ni {p n both}} { error "vanq: starved -starve must be p, n or both, not '$starve'" }
    if {[llength [dict get $opt origin]] != 2} { error "vanq: -origin takes x y, not '[dict get $opt origin]'" }
    gridded origin {*}[dict get $opt origin]
    lassign [dict get $opt origin] ox oy
    foreach {key side} {starve_p p starve_n n} {
        set used [expr {$starve in [list $side both]}]
        if {$used && [dict get $opt $key] eq ""} { error "vanq: starved on [kit]: -$key is required with -starve $starve" }
        if {!$used && [dict get $opt $key] ne ""} { error "vanq: starved on [kit]: -$key is not used with -starve $starve" }
    }

    # STACKS
    set p_devices [list [stack_device up [dict get $opt up] IN]]
    if {$starve in {p both}} { set p_devices [list [stack_device starve_p [dict get $opt starve_p] VP] {*}$p_devices] }
    set n_devices [list [stack_device down [dict get $opt down] IN]]
    if {$starve in {n both}} { set n_devices [list [stack_device starve_n [dict get $opt starve_n] VN] {*}$n_devices] }

    # ROWS
    set n_row [row $name.n [stack_plan n VSS $n_devices Z [list $ox $oy]] {*}[stack_nets n VSS $n_devices Z]]
    set p_plan [stack_plan p VDD $p_devices Y {0 0}]
    set p_nets [stack_nets p VDD $p_devices Y]
    set p_box [measure { row $name.p $p_plan {*}$p_nets }]
    set n_top [expr {$oy + [most {*}[lmap device $n_devices { dict get $device w }]]}]
    set enclosure [rule nwell.pdiff_enclosure]
    set p_y [up [most [expr {[lindex [dict get $n_row bbox] 3] + [most [rule m1.space] [rule m2.space]] - [lindex $p_box 1]}] \
        [expr {$n_top + [rule nwell.ndiff_space] + $enclosure}]]]
    dict set p_plan origin [list $ox $p_y]
    set p_row [row $name.p $p_plan {*}$p_nets]
    set well [rect nwell {*}[grown [dict get $p_row diffusion] $enclosure $enclosure]]

    # IN AND OUT
    set box [bounds [list [dict get $n_row bbox] [dict get $p_row bbox]]]
    set p_terminals [dict get $p_row terminals]
    set n_terminals [dict get $n_row terminals]
    jog [dict get $p_terminals IN] [dict get $n_terminals IN] [lane $box left 0]
    jog [dict get $p_terminals OUT] [dict get $n_terminals OUT] [lane $box right 0]

    set terminals [dict create IN [dict get $n_terminals IN] OUT [dict get $n_terminals OUT] \
        VDD [dict get $p_terminals VDD] VSS [dict get $n_terminals VSS]]
    if {$starve in {p both}} { dict set terminals VP [dict get $p_terminals VP] }
    if {$starve in {n both}} { dict set terminals VN [dict get $n_terminals VN] }
    dict create name $name bbox [bounds [since $mark]] terminals $terminals well $well rows [dict create p $p_row n $n_row]
}

# {w l ?fingers?} of one device of the stack, checked against the kit.
proc vanq::stack_device {key value gate} {
    if {[llength $value] ni {2 3}} { error "vanq: starved -$key takes w l and an optional finger count, not '$value'" }
    lassign $value w l fingers
    if {$fingers eq ""} { set fingers 1 }
    at_least $w device.contacted_width "-$key width"
    at_least $l poly.width "-$key length"
    if {![string is integer -strict $fingers] || $fingers < 1} {
        error "vanq: starved -$key fingers must be a whole number of 1 or more, not '$fingers'"
    }
    dict create key $key w $w l $l fingers $fingers gate $gate
}

proc vanq::stack_plan {type supply devices inner origin} {
    set fingers [lsort -unique [lmap device $devices { dict get $device fingers }]]
    if {[llength $fingers] > 1} {
        error "vanq: starved -[join [lmap device $devices { dict get $device key }] { and -}] share their diffusion finger by finger, so they take one finger count, not [join $fingers { and }]"
    }
    set widths {}
    set lengths {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set order [expr {$finger % 2 ? [lreverse $devices] : $devices}]
        foreach device $order {
            lappend widths [dict get $device w]
            lappend lengths [dict get $device l]
        }
    }
    set open {}
    for {set finger 1} {$finger <= $fingers} {incr finger} { lappend open $inner$finger }
    dict create type $type origin $origin widths $widths lengths $lengths open $open
}

# Gates and regions of a stack, from the supply at the left end.
proc vanq::stack_nets {type supply devices inner} {
    set fingers [dict get [lindex $devices 0] fingers]
    set gates {}
    set regions [list $supply]
    for {set finger 0} {$finger < $fingers} {incr finger} {
        set order [expr {$finger % 2 ? [lreverse $devices] : $devices}]
        set last [expr {$finger % 2 ? $supply : "OUT"}]
        foreach device $order index [lsearch -all $order *] {
            lappend gates [dict get $device gate]
            lappend regions [expr {$index < [llength $order] - 1 ? "$inner[expr {$finger + 1}]" : $last}]
        }
    }
    list $gates $regions
}

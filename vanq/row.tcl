namespace eval vanq {}

# A row of gates on one diffusion, bottom edges aligned. Regions between gates carry a net each, contacted to a
# metal 2 track below the row, and gate nets run on tracks above it. A region whose net is in -open (the inner
# node of a stack) has no contact, and its diffusion steps where the gates beside it differ in width.
proc vanq::row {name opt gates regions} {
    variable shapes
    set mark [llength $shapes]
    set type [dict get $opt type]
    lassign [dict get $opt origin] ox oy
    set count [llength $gates]
    set widths [expr {[dict exists $opt widths] ? [dict get $opt widths] : [lrepeat $count [dict get $opt w]]}]
    set lengths [expr {[dict exists $opt lengths] ? [dict get $opt lengths] : [lrepeat $count [dict get $opt l]]}]
    set open [expr {[dict exists $opt open] ? [dict get $opt open] : {}}]
    set contacted [lmap net $regions { expr {$net ni $open} }]
    set cut [rule contact.size]
    set gate_space [rule contact.gate_space]
    set outer [up [most [rule diff.gate_overhang] [expr {$gate_space + $cut + [rule contact.diff_enclosure]}]]]

    # ACROSS
    set lefts [list [expr {$ox + $outer}]]
    for {set index 1} {$index < $count} {incr index} {
        set a [expr {$index - 1}]
        set gap [row_gap [lindex $lengths $a] [lindex $lengths $index] [lindex $widths $a] [lindex $widths $index] \
            [lindex $contacted $index]]
        if {[lindex $contacted $index] && [lindex $widths $a] != [lindex $widths $index]} {
            error "vanq: region $index of $name is contacted between gates of widths [lindex $widths $a] and [lindex $widths $index]"
        }
        lappend lefts [expr {[lindex $lefts $a] + [lindex $lengths $a] + $gap}]
    }
    set rights [lmap x $lefts l $lengths { expr {$x + $l} }]
    set end [expr {[lindex $rights end] + $outer}]
    set first [lindex $lengths 0]
    set pitch [expr {$first + [row_gap $first $first 0 0 1]}]

    # DIFFUSION AND GATES
    # -height places the gate tracks as for a device of that width, so rows of different widths share them, while
    # each pad stays by its own diffusion.
    set levels [row_levels [most {*}$widths]]
    if {[dict exists $opt height] && [dict get $opt height] > [most {*}$widths]} {
        dict set levels gate_track [dict get [row_levels [dict get $opt height]] gate_track]
    }
    set channel [channel row $type [expr {[dict exists $opt threshold] ? [dict get $opt threshold] : "standard"}]]
    set diffusion [row_diffusion $type $ox $oy $end $lefts $rights $widths]
    set centres [list [on_grid [expr {$ox + $outer - $gate_space - $cut / 2.0}]]]
    for {set index 1} {$index < $count} {incr index} {
        lappend centres [on_grid [expr {([lindex $rights $index-1] + [lindex $lefts $index]) / 2.0}]]
    }
    lappend centres [on_grid [expr {$end - $outer + $gate_space + $cut / 2.0}]]
    set gate_centres {}
    set channels {}
    foreach x0 $lefts x1 $rights w_gate $widths {
        lappend gate_centres [on_grid [expr {($x0 + $x1) / 2.0}]]
        rect poly $x0 [expr {$oy - [rule poly.endcap]}] $x1 [expr {$oy + [dict get $levels pad_bottom] - [rule contact.poly_enclosure_end]}]
        lappend channels [rect $channel $x0 $oy $x1 [expr {$oy + $w_gate}]]
    }

    # CONTACTS
    set nets [list $gates [lmap net $regions { expr {$net in $open ? "" : $net} }]]
    set plan [dict create]
    foreach key {region_tracks gate_tracks} {
        dict set plan $key [expr {[dict exists $opt $key] ? [dict get $opt $key] : {}}]
    }
    set terminals [row_tracks $oy $levels $centres {*}$nets $plan]
    set region_widths [list [lindex $widths 0] {*}$widths]
    row_columns $type $oy $centres [lindex $nets 1] $region_widths $terminals
    row_pads $oy $levels $gate_centres $gates $lengths $terminals
    set m1_half [row_metal_half]
    row_dummies $name $oy $gates $regions $centres $gate_centres $widths [dict get $levels pad_bottom] [dict get $levels pad_top] $m1_half

    set columns [dict create]
    foreach x $centres net [lindex $nets 1] {
        if {$net ne ""} { dict lappend columns $net [format %.4f $x] }
    }
    set bbox [bounds [since $mark]]
    dict create name $name type $type model [entry devices $channel device] bbox $bbox \
        keepout [row_keepout $type $channel $channels $diffusion $bbox] terminals $terminals diffusion $diffusion \
        pitch [format %.4f [on_grid $pitch]] gates $gates gate_centres [lmap x $gate_centres { format %.4f $x }] \
        columns $columns
}

# Other gates and diffusion stay out of the keepout. Around a channel with an implant of its own it is the gates
# grown by the implant's spacings and the diffusion by its own, so that no neighbour shares the diffusion, and
# elsewhere it is the bounding box.
proc vanq::row_keepout {type channel gates diffusion bbox} {
    if {[layer $channel] eq [layer [dict get {n nmos p pmos} $type]]} { return $bbox }
    set space [rule diff.space]
    set implant [grown [bounds $gates] [rule lvt.gate_space_along_diff] [rule lvt.gate_space]]
    bounds [list $implant [grown $diffusion $space $space]]
}

# Heights above the row's origin: the gate pads clear the tallest diffusion and its columns, the gate tracks
# lie above the pads and the region tracks below the poly endcaps.
proc vanq::row_levels {w} {
    set cut [rule contact.size]
    set m1_end [rule m1.cut_enclosure_end]
    set pad_end [rule contact.poly_enclosure_end]
    set cut_top [expr {$w - [rule contact.diff_enclosure_end]}]
    set floor [list [expr {$w + [rule contact.poly_diff_space]}] \
        [expr {$w + [rule poly.diff_space] + $pad_end}] \
        [expr {$cut_top + [rule contact.gate_space] + $pad_end}] \
        [expr {$cut_top + $m1_end + [rule m1.space] + $m1_end}]]
    if {[has_layer local]} {
        set local_end [rule local.contact_enclosure_end]
        lappend floor [expr {$cut_top + $local_end + [rule local.space] + $local_end}]
    }
    set pad_bottom [up [most {*}$floor]]
    set track [most [rule m2.width] [rule via1.size]]
    dict create pad_bottom $pad_bottom pad_top [expr {$pad_bottom + $cut}] \
        gate_track [expr {$pad_bottom + $cut + $m1_end + [rule via1.m1_enclosure_end]}] \
        region_track [expr {-[rule poly.endcap] - [rule m1.space]}] \
        track $track track_pitch [expr {$track + [rule m2.space]}]
}

# One metal 2 track for each region net below the row and for each gate net above it, across all columns. A
# net's place counts outwards from the row, in the order the nets first appear, or at the index that the plan's
# region_tracks or gate_tracks gives it, so that rows side by side put a net at one height.
proc vanq::row_tracks {oy levels centres gates regions {plan {}}} {
    dict with levels {}
    set column [row_column]
    set gate_nets {}
    foreach net $gates { if {$net ne "" && $net ni $gate_nets} { lappend gate_nets $net } }
    set region_nets {}
    foreach net $regions { if {$net ne "" && $net ni $region_nets} { lappend region_nets $net } }
    set left [expr {[lindex $centres 0] - $column / 2.0}]
    set right [expr {[lindex $centres end] + $column / 2.0}]
    set short [expr {[rule m2.area] / $track - ($right - $left)}]
    if {$short > 0} {
        set left [expr {$left - [half $short]}]
        set right [expr {$right + [half $short]}]
    }
    set terminals {}
    foreach net $region_nets {
        set top [expr {$oy + $region_track - [track_index $plan region_tracks $region_nets $net] * $track_pitch}]
        dict set terminals $net [rect m2 $left [expr {$top - $track}] $right $top]
    }
    foreach net $gate_nets {
        set bottom [expr {$oy + $gate_track + [track_index $plan gate_tracks $gate_nets $net] * $track_pitch}]
        dict set terminals $net [rect m2 $left $bottom $right [expr {$bottom + $track}]]
    }
    return $terminals
}

proc vanq::track_index {plan key nets net} {
    if {![dict exists $plan $key]} { return [lsearch $nets $net] }
    set given [dict get $plan $key]
    if {![dict size $given]} { return [lsearch $nets $net] }
    if {![dict exists $given $net]} { error "vanq: the net $net has no place in -$key [list $given]" }
    set index [dict get $given $net]
    if {![string is integer -strict $index] || $index < 0} {
        error "vanq: -$key gives $net the place '$index', not a whole number of 0 or more"
    }
    set places [lmap other $nets { expr {[dict exists $given $other] ? [dict get $given $other] : ""} }]
    if {[llength [lsearch -all -exact $places $index]] > 1} { error "vanq: -$key puts two nets of one row at place $index" }
    return $index
}

# A contact column in each region with a net, and a via down to its track.
proc vanq::row_columns {type oy centres regions widths terminals} {
    set contact [dict get {n ndiff_contact p pdiff_contact} $type]
    set cut [rule contact.size]
    set enclosure [rule contact.diff_enclosure_end]
    set h [half $cut]
    set m1_half [row_metal_half]
    foreach x $centres net $regions w $widths {
        if {$net eq ""} { continue }
        set box [list [expr {$x - $h}] [expr {$oy + $enclosure}] [expr {$x + $h}] [expr {$oy + $w - $enclosure}]]
        set metal [contact $contact $box]
        lassign [centre [dict get $terminals $net]] - y
        via $x $y
        rect m1 [expr {$x - $m1_half}] [expr {$y - [rule via1.size] / 2.0 - [rule via1.m1_enclosure_end]}] [expr {$x + $m1_half}] [lindex $metal 3]
    }
}

# A poly pad on each gate, and a via up to its track where the gate has a net.
proc vanq::row_pads {oy levels centres gates lengths terminals} {
    dict with levels {}
    set cut [rule contact.size]
    set pad_end [rule contact.poly_enclosure_end]
    set via [rule via1.size]
    set h [half $cut]
    set m1_half [row_metal_half]
    foreach x $centres net $gates l $lengths {
        set poly_half [half [most [expr {$cut + 2 * [rule contact.poly_enclosure]}] $l]]
        rect poly [expr {$x - $poly_half}] [expr {$oy + $pad_bottom - $pad_end}] [expr {$x + $poly_half}] [expr {$oy + $pad_top + $pad_end}]
        set metal [contact poly_contact [list [expr {$x - $h}] [expr {$oy + $pad_bottom}] [expr {$x + $h}] [expr {$oy + $pad_top}]]]
        if {$net ne ""} {
            lassign [centre [dict get $terminals $net]] - y
            via $x $y
            rect m1 [expr {$x - $m1_half}] [lindex $metal 1] [expr {$x + $m1_half}] [expr {$y + $via / 2.0 + [rule via1.m1_enclosure_end]}]
        }
    }
}

# Half the width of the metal 1 over a contact column or a gate pad.
proc vanq::row_metal_half {} {
    half [most [rule m1.width] [expr {[rule contact.size] + 2 * [rule m1.cut_enclosure]}]]
}

proc vanq::row_column {} {
    most [rule m1.width] [expr {[rule contact.size] + 2 * [rule m1.cut_enclosure]}] \
        [expr {[rule via1.size] + 2 * [rule via1.m1_enclosure]}]
}

# Diffusion between two gates of lengths a and b. A contacted region holds its contact between the gates and
# keeps the columns and pads on either side apart. An open region keeps the pads apart, and where the widths
# differ the wider gate keeps its diffusion overhang and the narrower gate its poly space from that step.
proc vanq::row_gap {a b width_a width_b contacted} {
    variable rounding
    set cut [rule contact.size]
    set pad [expr {$cut + 2 * [rule contact.poly_enclosure]}]
    set wider [expr {max(0, $pad - $a) / 2.0 + max(0, $pad - $b) / 2.0}]
    set shorter [expr {min($a, $b)}]
    set gaps [list [expr {[rule poly.space] + $wider}] [expr {[row_column] + [rule m1.space] - ($contacted ? $shorter : ($a + $b) / 2.0)}]]
    if {[has_layer local]} {
        lappend gaps [expr {[most [rule local.width] $cut] + [rule local.space] - ($contacted ? $shorter : ($a + $b) / 2.0)}]
    }
    if {$contacted} {
        lappend gaps [expr {$cut + 2 * [rule contact.gate_space]}]
    } elseif {$width_a != $width_b} {
        lappend gaps [expr {[rule diff.gate_overhang] + [rule poly.diff_space]}]
    }
    set gap [expr {2 * [half [most {*}$gaps]]}]

    # Magic merges the nitride cuts of two pads only across a narrow gap, and a gap just wider fails its spacing.
    if {[has_rule npc.space]} {
        set between [expr {($a + $b) / 2.0 + $gap - $cut - 2 * [rule npc.contact_enclosure]}]
        if {$between > [rule npc.merged_gap] + $rounding * [rule grid] && $between < [rule npc.space]} {
            set gap [expr {2 * [half [expr {$gap + [rule npc.space] - $between}]]}]
        }
    }
    return $gap
}

# One piece for each gate and its regions. An open region between gates of different widths takes the narrower
# width across and the wider one for an overhang beside the wider gate.
proc vanq::row_diffusion {type ox oy end lefts rights widths} {
    set layer [dict get {n ndiff p pdiff} $type]
    set overhang [rule diff.gate_overhang]
    set pieces {}
    lappend pieces [rect $layer $ox $oy [lindex $lefts 0] [expr {$oy + [lindex $widths 0]}]]
    foreach x0 $lefts x1 $rights w $widths {
        lappend pieces [rect $layer $x0 $oy $x1 [expr {$oy + $w}]]
    }
    for {set index 1} {$index < [llength $lefts]} {incr index} {
        set a [lindex $widths $index-1]
        set b [lindex $widths $index]
        set x0 [lindex $rights $index-1]
        set x1 [lindex $lefts $index]
        lappend pieces [rect $layer $x0 $oy $x1 [expr {$oy + min($a, $b)}]]
        if {$a > $b} { lappend pieces [rect $layer $x0 $oy [expr {$x0 + $overhang}] [expr {$oy + $a}]] }
        if {$b > $a} { lappend pieces [rect $layer [expr {$x1 - $overhang}] $oy $x1 [expr {$oy + $b}]] }
    }
    lappend pieces [rect $layer [lindex $rights end] $oy $end [expr {$oy + [lindex $widths end]}]]
    bounds $pieces
}

# DUMMIES
# The pads of the dummies at one end and the outer columns beside them join in one piece of metal 1. An inner
# dummy sits between two regions of one net, and a bar across the tops of both columns, under the level of the
# pads beside it, carries that net up to the dummy's pad.
proc vanq::row_dummies {name oy gates regions centres gate_centres widths pad_bottom pad_top m1_half} {
    set count [llength $gates]
    set m1_end [rule m1.cut_enclosure_end]
    set column_top [expr {[lindex $widths 0] - [rule contact.diff_enclosure_end] + $m1_end}]
    set leading [lsearch -not -exact $gates ""]
    set trailing [expr {$count - 1 - [lsearch -not -exact [lreverse $gates] ""]}]
    set low [expr {$oy + $pad_bottom - $m1_end}]
    set high [expr {$oy + $pad_top + $m1_end}]
    if {$leading > 0} {
        rect m1 [expr {[lindex $centres 0] - $m1_half}] $low [expr {[lindex $gate_centres $leading-1] + $m1_half}] $high
        foreach x [lrange $centres 0 $leading-1] {
            rect m1 [expr {$x - $m1_half}] [expr {$oy + $column_top - $m1_end}] [expr {$x + $m1_half}] $high
        }
    }
    if {$trailing < $count - 1} {
        rect m1 [expr {[lindex $gate_centres $trailing+1] - $m1_half}] $low [expr {[lindex $centres end] + $m1_half}] $high
        foreach x [lrange $centres $trailing+2 end] {
            rect m1 [expr {$x - $m1_half}] [expr {$oy + $column_top - $m1_end}] [expr {$x + $m1_half}] $high
        }
    }
    for {set index [expr {$leading + 1}]} {$index < $trailing} {incr index} {
        if {[lindex $gates $index] ne ""} { continue }
        set net [lindex $regions $index]
        if {[lindex $regions $index+1] ne $net} { error "vanq: the dummy at gate $index of $name lies between two nets" }
        set top [expr {$oy + $column_top}]
        set bottom [expr {$top - [rule m1.width]}]
        rect m1 [expr {[lindex $centres $index] - $m1_half}] $bottom [expr {[lindex $centres $index+1] + $m1_half}] $top
        set x [lindex $gate_centres $index]
        rect m1 [expr {$x - $m1_half}] $bottom [expr {$x + $m1_half}] [expr {$oy + $pad_bottom}]
    }
}

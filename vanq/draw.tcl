namespace eval vanq {}

# GRID

proc vanq::up {value} {
    variable rounding
    set grid [rule grid]
    expr {ceil($value / $grid - $rounding) * $grid}
}

proc vanq::on_grid {value} {
    set grid [rule grid]
    expr {round($value / $grid) * $grid}
}

# Half of a width, rounded up to the grid, so a shape centred on a grid point stays on the grid.
proc vanq::half {width} {
    up [expr {$width / 2.0}]
}

proc vanq::most {args} {
    tcl::mathfunc::max {*}$args
}

# DRAWING

proc vanq::clear {} {
    variable shapes {}
    variable labels {}
}

proc vanq::in_magic {} {
    variable measuring
    expr {[info commands ::magic::paint] ne "" && !$measuring}
}

# The bounding box of what a script would draw, with nothing left drawn.
proc vanq::measure {script} {
    variable shapes
    variable labels
    variable measuring
    set kept [list $shapes $labels $measuring]
    set measuring 1
    set mark [llength $shapes]
    set failed [catch {uplevel 1 $script} problem options]
    set drawn [since $mark]
    lassign $kept shapes labels measuring
    if {$failed} { return -options $options $problem }
    bounds $drawn
}

# What a script draws and labels, mirrored about the horizontal line at y. The script's result is given back as it
# was.
proc vanq::flipped {y script} {
    variable shapes
    variable labels
    variable measuring
    set mark [llength $shapes]
    set label_mark [llength $labels]
    set kept $measuring
    set measuring 1
    set failed [catch {uplevel 1 $script} result options]
    set measuring $kept
    set drawn [lrange $shapes $mark end]
    set named [lrange $labels $label_mark end]
    set shapes [lrange $shapes 0 [expr {$mark - 1}]]
    set labels [lrange $labels 0 [expr {$label_mark - 1}]]
    if {$failed} { return -options $options $result }
    foreach shape $drawn {
        rect [lindex $shape 0] {*}[mirrored [lrange $shape 1 end] $y]
    }
    foreach entry $named {
        label [lindex $entry 0] [lindex $entry 1] [mirrored [lrange $entry 2 end] $y]
    }
    return $result
}

# A box mirrored about the horizontal line at y.
proc vanq::mirrored {box y} {
    lassign $box x0 y0 x1 y1
    lmap value [list $x0 [expr {2 * $y - $y1}] $x1 [expr {2 * $y - $y0}]] { format %.4f $value }
}

proc vanq::rect {key x0 y0 x1 y1} {
    variable shapes
    set box [lmap value [list $x0 $y0 $x1 $y1] { format %.4f [on_grid $value] }]
    lassign $box x0 y0 x1 y1
    if {$x1 <= $x0 || $y1 <= $y0} { error "vanq: empty $key shape $box" }
    set type [layer $key]
    lappend shapes [list $key {*}$box]
    if {[in_magic]} {
        ::magic::box values {*}[lmap value $box { string cat $value um }]
        ::magic::paint $type
    }
    return $box
}

proc vanq::label {text key box} {
    variable labels
    set box [lmap value $box { format %.4f [on_grid $value] }]
    lappend labels [list $text $key {*}$box]
    if {[in_magic]} {
        ::magic::box values {*}[lmap value $box { string cat $value um }]
        ::magic::label $text c [layer $key]
    }
}

proc vanq::bounds {boxes} {
    set x0 Inf; set y0 Inf; set x1 -Inf; set y1 -Inf
    foreach box $boxes {
        lassign $box a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    lmap value [list $x0 $y0 $x1 $y1] { format %.4f $value }
}

# Shapes drawn since the mark, without their layer names.
proc vanq::since {mark {skip {}}} {
    variable shapes
    set boxes {}
    foreach shape [lrange $shapes $mark end] {
        if {[lindex $shape 0] ni $skip} { lappend boxes [lrange $shape 1 end] }
    }
    return $boxes
}

# ARGUMENTS

# Errors name the primitive that was called and the kit it was called on.
proc vanq::options {defaults given} {
    set caller [namespace tail [lindex [info level -1] 0]]
    set where "vanq: $caller on [kit]"
    if {[llength $given] % 2} { error "$where: options come as -name value pairs, not '$given'" }
    set result $defaults
    foreach {key value} $given {
        set key [string trimleft $key -]
        if {![dict exists $defaults $key]} {
            error "$where: unknown option -$key; the options are [join [lmap option [dict keys $defaults] { string cat - $option }] {, }]"
        }
        dict set result $key $value
    }
    dict for {key value} $result {
        if {$value eq "required"} { error "$where: -$key is required" }
    }
    return $result
}

# Coordinates and sizes given to a primitive must lie on the grid, because rect would snap them silently.
proc vanq::gridded {what args} {
    variable rounding
    set grid [rule grid]
    foreach value $args {
        if {![is_number $value]} { error "vanq: $what must be a number, not '$value'" }
        if {abs($value / $grid - round($value / $grid)) > $rounding} {
            error "vanq: $what $value um is off [kit]'s grid of $grid um ([source grid])"
        }
    }
}

proc vanq::at_least {value key what} {
    variable rounding
    gridded $what $value
    set least [rule $key]
    if {$value < $least - $rounding * [rule grid]} {
        error "vanq: $what $value um is below [kit]'s $key of $least um ([source $key])"
    }
}

# CONTACTS

# A contact column or pad: cut box in, painted cut with its landings, metal 1 box out.
# Enclosures listed as end go along the long side of the box, or vertically for a square.
proc vanq::contact {cut box} {
    lassign $box x0 y0 x1 y1
    set grid [rule grid]
    set vertical [expr {round(($y1 - $y0) / $grid) >= round(($x1 - $x0) / $grid)}]
    rect $cut {*}$box
    set side [rule m1.cut_enclosure]
    set end [rule m1.cut_enclosure_end]
    if {[has_layer local]} {
        set local_end [rule local.contact_enclosure_end]
        set grow [expr {$vertical ? [list 0 $local_end] : [list $local_end 0]}]
        set local [grown $box {*}$grow]
        set local [area_at_least $local [rule local.area] $vertical]
        rect local {*}$local
        rect local_contact {*}$box
    }
    set grow [expr {$vertical ? [list $side $end] : [list $end $side]}]
    set metal [grown $box {*}$grow]
    set metal [widened $metal [rule m1.width]]
    rect m1 {*}$metal
}

proc vanq::grown {box dx dy} {
    lassign $box x0 y0 x1 y1
    list [expr {$x0 - $dx}] [expr {$y0 - $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

proc vanq::widened {box width} {
    lassign $box x0 y0 x1 y1
    set dx [expr {max(0, $width - ($x1 - $x0))}]
    set dy [expr {max(0, $width - ($y1 - $y0))}]
    grown $box [half $dx] [half $dy]
}

proc vanq::area_at_least {box area vertical} {
    lassign $box x0 y0 x1 y1
    if {($x1 - $x0) * ($y1 - $y0) >= $area} { return $box }
    if {$vertical} {
        set need [expr {$area / ($x1 - $x0) - ($y1 - $y0)}]
        return [grown $box 0 [half $need]]
    }
    set need [expr {$area / ($y1 - $y0) - ($x1 - $x0)}]
    grown $box [half $need] 0
}

# ROUTING

proc vanq::via {x y args} {
    set size [rule via1.size]
    set opt [options {direction vertical} $args]
    gridded "via centre" $x $y
    if {[dict get $opt direction] ni {vertical horizontal}} {
        error "vanq: via -direction must be vertical or horizontal, not '[dict get $opt direction]'"
    }
    set h [half $size]
    set box [list [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    rect via1 {*}$box
    set m1_side [rule via1.m1_enclosure]
    set m1_end [rule via1.m1_enclosure_end]
    set m2_end [rule via1.m2_enclosure_end]
    if {[dict get $opt direction] eq "vertical"} {
        rect m1 {*}[grown $box $m1_side $m1_end]
        rect m2 {*}[grown $box $m2_end 0]
    } else {
        rect m1 {*}[grown $box $m1_end $m1_side]
        rect m2 {*}[grown $box 0 $m2_end]
    }
    return $box
}

# A path of points joined by straight segments, each at least the layer's width.
proc vanq::wire {key points args} {
    set opt [options [list width [rule $key.width]] $args]
    set width [dict get $opt width]
    at_least $width $key.width "$key wire width"
    set h [half $width]
    set boxes {}
    set count [expr {[llength $points] / 2}]
    if {$count < 2 || [llength $points] % 2} { error "vanq: a wire needs two points or more, as x y pairs" }
    gridded "wire point" {*}$points
    for {set index 0} {$index < $count - 1} {incr index} {
        lassign [lrange $points [expr {2 * $index}] [expr {2 * $index + 3}]] x0 y0 x1 y1
        if {$x0 != $x1 && $y0 != $y1} { error "vanq: wire segment $x0 $y0 to $x1 $y1 is not straight" }
        set box [list [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]]
        lappend boxes [rect $key {*}$box]
    }
    return $boxes
}

proc vanq::centre {box} {
    lassign $box x0 y0 x1 y1
    list [on_grid [expr {($x0 + $x1) / 2.0}]] [on_grid [expr {($y0 + $y1) / 2.0}]]
}

# LANES
# Vertical metal 1 runs outside a bounding box, with room for a via landing on both metals beside the box.
proc vanq::lane {box side index} {
    if {$side ni {left right}} { error "vanq: a lane lies left or right of a box, not '$side'" }
    if {![string is integer -strict $index] || $index < 0} { error "vanq: a lane index is a whole number of 0 or more, not '$index'" }
    set via [rule via1.size]
    set m1_half [most [half [rule m1.width]] [expr {$via / 2.0 + [rule via1.m1_enclosure]}]]
    set m2_half [expr {$via / 2.0 + [rule via1.m2_enclosure_end]}]
    set first [up [most [expr {[rule m1.space] + $m1_half}] [expr {[rule m2.space] + $m2_half}]]]
    set pitch [up [expr {2 * [most $m1_half $m2_half] + [most [rule m1.space] [rule m2.space]]}]]
    lassign $box x0 - x1 -
    if {$side eq "right"} { return [format %.4f [expr {$x1 + $first + $index * $pitch}]] }
    format %.4f [expr {$x0 - $first - $index * $pitch}]
}

# From a horizontal metal 2 track along a lane at x to a horizontal box on metal 2 or metal 1, each box
# lengthened to the lane.
proc vanq::jog {from to x {layer m2}} {
    if {$layer ni {m1 m2}} { error "vanq: a jog ends on m1 or m2, not '$layer'" }
    gridded "lane" $x
    lassign [centre $from] - y0
    lassign [centre $to] - y1
    reach m2 $from $x
    via $x $y0
    if {$y0 != $y1} { wire m1 [list $x $y0 $x $y1] }
    if {$layer eq "m2"} {
        via $x $y1
    } else {
        set h [half [rule m1.width]]
        rect m1 [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y1 + $h}]
    }
    reach $layer $to $x
}

# A horizontal box lengthened to reach x.
proc vanq::reach {layer box x} {
    lassign $box x0 y0 x1 y1
    if {$x > $x1} { rect $layer $x1 $y0 $x $y1 }
    if {$x < $x0} { rect $layer $x $y0 $x0 $y1 }
}

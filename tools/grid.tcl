namespace eval grid {}

# A step counts instants of the finest spacing from the start of a grid. A case is a {step outcome} pair.

# FIRST GRID
# Spans are {last stride} pairs in rising order of last. Each span takes the steps after the one before it, up to
# its own last, that are multiples of its stride, and the last step of the last span is always taken. A span may be
# empty, with the same last as the one before it.
proc grid::first {spans} {
    if {![llength $spans]} { error "grid: no span" }
    set steps {}
    set start 0
    foreach span $spans {
        if {[llength $span] != 2} { error "grid: span '$span' is not a last step and a stride" }
        lassign $span last stride
        Whole $last "last step"
        Whole $stride stride 1
        if {$last < $start - 1} { error "grid: span '$span' ends before step [expr {$start - 1}]" }
        for {set step $start} {$step <= $last} {incr step} {
            if {$step % $stride == 0} { lappend steps $step }
        }
        set start [expr {$last + 1}]
    }
    if {[lindex $steps end] != $last} { lappend steps $last }
    return $steps
}

# REFINEMENT
# For each two neighbouring cases that end differently, the multiples of the stride strictly between them, as
# one list an interval. Neighbours that end alike, or lie no more than one stride apart, give nothing.
proc grid::between {cases stride} {
    Whole $stride stride 1
    set intervals {}
    set previous {}
    foreach case $cases {
        if {[llength $case] != 2} { error "grid: case '$case' is not a step and an outcome" }
        lassign $case step outcome
        Whole $step step
        if {[llength $previous]} {
            lassign $previous left before
            if {$step <= $left} { error "grid: step $step follows step $left" }
            if {$outcome ne $before} {
                set steps {}
                for {set next [expr {($left / $stride + 1) * $stride}]} {$next < $step} {incr next $stride} {
                    lappend steps $next
                }
                if {[llength $steps]} { lappend intervals $steps }
            }
        }
        set previous $case
    }
    return $intervals
}

proc grid::Whole {value name {least 0}} {
    if {![string is entier -strict $value] || $value < $least} {
        error "grid: $name '$value' is not a whole number of at least $least"
    }
}

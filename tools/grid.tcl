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

# WAVEFORM MEASURES
# Waves are a dict of sample lists of one length: time, and one list a signal (a, out, reset, rstn, current).
proc grid::edge {waves key level direction from} {
    lindex [raw::crossings [dict get $waves time] [dict get $waves $key] $level $direction $from] 0
}

# Linear interpolation between the samples on either side of the time.
proc grid::value_at {waves key time} {
    set times [dict get $waves time]
    set values [dict get $waves $key]
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0]} { return [lindex $values 0] }
    if {$time >= [lindex $times $high]} { return [lindex $values $high] }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} { set low $middle } else { set high $middle }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} { return $v1 }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# The largest value over a span, with its time, or -Inf and no time when no sample lies in it. With magnitude
# set, the largest magnitude.
proc grid::largest {waves key from to {magnitude 0}} {
    set best -Inf
    set when ""
    foreach time [dict get $waves time] value [dict get $waves $key] {
        if {$time < $from} { continue }
        if {$time > $to} { break }
        if {$magnitude} { set value [expr {abs($value)}] }
        if {$value > $best} {
            set best $value
            set when $time
        }
    }
    list $best $when
}

# RESET PULSE
# The width of the first pulse above level that rises at or after from, or window when it has no rise or no fall.
proc grid::pulse_width {waves key level from window} {
    if {![string is double -strict $window] || $window <= 0} { error "grid: window '$window' is not a positive time" }
    Waves $waves [list $key]
    if {[catch {raw::first_pulse [dict get $waves time] [dict get $waves $key] $level $from} width options]} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {RAW EDGE}} { return $window }
        return -options $options $width
    }
    return $width
}

# The widest of the settings' widths.
proc grid::widest {widths} {
    if {![llength $widths]} { error "grid: no width" }
    set widest -Inf
    foreach width $widths {
        if {![string is double -strict $width]} { error "grid: width '$width' is not a number" }
        set widest [expr {max($widest, $width)}]
    }
    return $widest
}

# RE-ARM BY RSTN
# A pulse of RSTN low in a dead time re-arms the pixel when OUT falls no later than bound after RSTN rises, the
# pixel then rests (A, OUT and RESET below a tenth of VDD, the avalanche current below rest_current) until the
# trigger at again, that trigger avalanches and quenches (a fall below a tenth of its peak, and A above 90 % of
# VDD), and the pixel rests again over the last rest_span of the run. The limits are a dict of vdd, from (the
# search for RSTN starts there), bound, again, dead_end (the end of the dead time without the pulse), latch,
# rest_current and rest_span. Each fault is a phrase, and failed is 1 when the trigger at again did not avalanche.
proc grid::rearm {waves limits} {
    foreach key {vdd from bound again dead_end latch rest_current rest_span} {
        if {![dict exists $limits $key]} { error "grid: the re-arm limits have no $key" }
        set value [dict get $limits $key]
        if {![string is double -strict $value]} { error "grid: the re-arm limit $key is '$value', not a number" }
        set $key $value
    }
    Waves $waves {a out reset rstn current}
    set half [expr {$vdd / 2.0}]
    set tenth [expr {$vdd / 10.0}]
    set result [dict create fall "" rise "" out_fall "" rearm "" peak "" faults {} failed 0]

    set fall [edge $waves rstn $half falling $from]
    set rise [expr {$fall eq "" ? "" : [edge $waves rstn $half rising $fall]}]
    dict set result fall $fall
    dict set result rise $rise
    if {$rise eq ""} {
        dict lappend result faults [format "RSTN has no low pulse after %.3f ns" [expr {$from * 1e9}]]
        return $result
    }
    if {[value_at $waves out $fall] < $half} {
        dict lappend result faults "OUT is low as RSTN falls, so the pulse lies outside a dead time"
    }
    if {$rise + $bound >= $dead_end} {
        dict lappend result faults [format "the dead time ends %.3f ns after RSTN rises, within the bound of %.3f ns" \
            [expr {($dead_end - $rise) * 1e9}] [expr {$bound * 1e9}]]
    }

    # RE-ARM
    set out_fall [edge $waves out $half falling $fall]
    dict set result out_fall $out_fall
    if {$out_fall ne ""} { dict set result rearm [expr {$out_fall - $rise}] }
    if {$out_fall eq "" || $out_fall > $rise + $bound} {
        dict lappend result faults [format "OUT does not fall within %.3f ns of RSTN rising" [expr {$bound * 1e9}]]
    }

    # TRIGGER AFTER RSTN
    # The trigger edge starts 5 ps before again.
    set end [lindex [dict get $waves time] end]
    if {$end <= $again} {
        dict lappend result faults [format "the run ends at %.3f ns, before the trigger after RSTN" [expr {$end * 1e9}]]
        return $result
    }
    set onset [expr {$again - 5e-12}]
    set levels [Unrested $waves {a out reset} [expr {$rise + $bound}] $onset $tenth $rest_current]
    if {[llength $levels]} {
        dict lappend result faults "the pixel is not at rest before the trigger after RSTN ([join $levels {, }])"
    }
    lassign [largest $waves current $onset $end] peak peak_time
    dict set result peak $peak
    if {$peak <= $latch} {
        dict set result failed 1
        dict lappend result faults [format "the trigger after RSTN did not avalanche (peak %.1f uA)" [expr {$peak * 1e6}]]
    } else {
        set falls [raw::crossings [dict get $waves time] [dict get $waves current] [expr {0.1 * $peak}] falling $peak_time]
        set top [lindex [largest $waves a $onset $end] 0]
        if {![llength $falls] || $top < 0.9 * $vdd} {
            dict lappend result faults [format "the avalanche after RSTN did not quench (A at most %.3f V)" $top]
        }
    }

    # REST AT THE END
    set levels [Unrested $waves {a reset} [expr {$end - $rest_span}] $end $tenth $rest_current]
    if {[llength $levels]} {
        dict lappend result faults "the pixel is not at rest at the end ([join $levels {, }])"
    }
    return $result
}

# The keys over a span that are not below level, and the current when its magnitude is not below least, as
# phrases. The span's ends are interpolated, so a span between two samples is judged too.
proc grid::Unrested {waves keys from to level least} {
    set phrases {}
    foreach key [concat $keys current] {
        set value [lindex [largest $waves $key $from $to [expr {$key eq "current"}]] 0]
        foreach time [list $from $to] {
            set value [expr {max($value, $key eq "current" ? abs([value_at $waves $key $time]) : [value_at $waves $key $time])}]
        }
        if {$key eq "current"} {
            if {$value >= $least} { lappend phrases [format "current %.2f uA" [expr {$value * 1e6}]] }
        } elseif {$value >= $level} {
            lappend phrases [format "%s %.3f V" [string toupper $key] $value]
        }
    }
    return $phrases
}

# Every list named, and time, holds numbers only, as many as time does.
proc grid::Waves {waves keys} {
    if {[catch {dict size $waves}]} { error "grid: the waves are no dict" }
    foreach key [concat time $keys] {
        if {![dict exists $waves $key]} { error "grid: the waves have no $key" }
        if {[llength [dict get $waves $key]] < 2} { error "grid: the waves hold fewer than two samples of $key" }
        set values [dict get $waves $key]
        if {[llength $values] != [llength [dict get $waves time]]} {
            error "grid: the waves hold [llength $values] samples of $key against [llength [dict get $waves time]] of time"
        }
        foreach value $values {
            if {![string is double -strict $value]} { error "grid: $key holds '$value', not a number" }
        }
    }
}

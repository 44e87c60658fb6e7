source [file join [file dirname [file normalize [info script]]] post.tcl]
set post::name dead_raw

# Width in ns of the first OUT pulse that rises at or after start, as the bench takes it: both edges must come
# before the window closes, or the width is what the bench prints for a missing edge.
proc raw_width {times values level start window missing} {
    set stop [expr {$start + $window}]
    set rises [raw::crossings $times $values $level rising $start]
    if {![llength $rises] || [lindex $rises 0] >= $stop} { return $missing }
    set rise [lindex $rises 0]
    set falls [raw::crossings $times $values $level falling $rise]
    if {![llength $falls] || [lindex $falls 0] >= $stop} { return $missing }
    expr {([lindex $falls 0] - $rise) * 1e9}
}

proc disagreement {raw measured} {
    set larger [expr {max(abs($raw), abs($measured))}]
    if {$larger == 0} { return 0.0 }
    expr {100.0 * abs($raw - $measured) / $larger}
}

proc flag {log text name} {
    set value [post::figure $log $text $name]
    if {$value != 0 && $value != 1} { post::fail "[file tail $log] prints $name as $value, not 0 or 1" }
    expr {$value == 1}
}

# ENVIRONMENT
lassign [post::environment] folder vdd

# MEASURES
# dead_min_ns and the run at I_30 read a missing edge as the window, and dead_max_ns as 0, as in the bench. A pixel
# not at rest before a trigger, or a fall that the bench did not take at its fine step, gives the same.
lassign [post::find_log $folder dead_min_ns] log text
set trigger [expr {[post::figure $log $text trigger_ns] * 1e-9}]
set agreement 0.0
set widths [dict create]
foreach run {min max 30} {
    set window [post::figure $log $text window_${run}_ns]
    set missing [expr {$run eq "max" ? 0 : $window}]
    set starts [list first $trigger second [expr {[post::figure $log $text again_${run}_ns] * 1e-9}]]
    if {[catch {post::waveform [file join $folder deadtime_$run.raw] v(out)} waveform]} { post::fail $waveform }
    lassign $waveform times values
    foreach event {first second} {
        set measured [post::figure $log $text dead_${run}_${event}_ns]
        set width $missing
        if {[flag $log $text rest_${run}_$event] && [flag $log $text paced_${run}_$event]} {
            if {[catch {raw_width $times $values [expr {$vdd / 2.0}] [dict get $starts $event] [expr {$window * 1e-9}] \
                    $missing} width]} {
                post::fail $width
            }
        }
        set agreement [expr {max($agreement, [disagreement $width $measured])}]
        dict set widths ${run}_$event $width
    }
}

# The rows take the longer event at VSS and the shorter at I_HOLD_MIN.
set worse [dict create \
    min [expr {max([dict get $widths min_first], [dict get $widths min_second])}] \
    max [expr {min([dict get $widths max_first], [dict get $widths max_second])}]]
dict for {run width} $worse {
    set agreement [expr {max($agreement, [disagreement $width [post::figure $log $text dead_${run}_ns]])}]
}

foreach run {min max} {
    puts "dead_raw_${run}_ns = [format %.6g [dict get $worse $run]]"
}
dict for {name width} $widths {
    puts "dead_raw_${name}_ns = [format %.6g $width]"
}
puts "raw_agree_pct = [format %.4f $agreement]"

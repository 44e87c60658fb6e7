source [file join [file dirname [file normalize [info script]]] post.tcl]
set post::name dead_raw

# Width in ns of the first OUT pulse after the trigger. A missing edge gives what the bench prints for it.
proc raw_width {file level from missing} {
    lassign [post::waveform $file v(out)] times values
    try {
        set width [raw::first_pulse $times $values $level $from]
    } trap {RAW EDGE} {} {
        return $missing
    }
    expr {$width * 1e9}
}

proc disagreement {raw measured} {
    set larger [expr {max(abs($raw), abs($measured))}]
    if {$larger == 0} { return 0.0 }
    expr {100.0 * abs($raw - $measured) / $larger}
}

# ENVIRONMENT
lassign [post::environment] folder vdd

# MEASURES
# dead_min_ns is held to a maximum, so a missing edge reads as the window, and dead_max_ns to a minimum,
# so it reads as 0, as in the bench.
lassign [post::find_log $folder dead_min_ns] log text
set trigger [expr {[post::figure $log $text trigger_ns] * 1e-9}]
set agreement 0.0
foreach run {min max} {
    set measured [post::figure $log $text dead_${run}_ns]
    set window [post::figure $log $text window_${run}_ns]
    set missing [expr {$run eq "min" ? $window : 0}]
    if {[catch {raw_width [file join $folder deadtime_$run.raw] [expr {$vdd / 2.0}] $trigger $missing} width]} {
        post::fail $width
    }
    set agreement [expr {max($agreement, [disagreement $width $measured])}]
    dict set widths $run $width
}
foreach run {min max} {
    puts "dead_raw_${run}_ns = [format %.6g [dict get $widths $run]]"
}
puts "raw_agree_pct = [format %.4f $agreement]"

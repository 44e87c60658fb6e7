source [file join [file dirname [file normalize [info script]]] post.tcl]
set post::name quench_raw

# Delay in ps from the trigger to the first rise of OUT through half of VDD, as the bench takes it: the
# window when the pixel was not at rest or OUT does not rise within the window.
proc raw_detect {file level trigger window rest} {
    if {!$rest} { return $window }
    lassign [post::waveform $file v(out)] times values
    set rises [raw::crossings $times $values $level rising $trigger]
    if {![llength $rises]} { return $window }
    set delay [expr {([lindex $rises 0] - $trigger) * 1e12}]
    if {$delay >= $window} { return $window }
    return $delay
}

# ENVIRONMENT
lassign [post::environment] folder vdd

# MEASURES
lassign [post::find_log $folder detect_ps] log text
set trigger [expr {[post::figure $log $text trigger_ns] * 1e-9}]
set window [post::figure $log $text window]
set rest [post::figure $log $text rest]
if {$rest != 0 && $rest != 1} { post::fail "[file tail $log] prints rest as $rest, not 0 or 1" }
set measured [post::figure $log $text detect_ps]
if {[catch {raw_detect [file join $folder quench.raw] [expr {$vdd / 2.0}] $trigger $window [expr {$rest == 1}]} detect]} {
    post::fail $detect
}
puts "detect_raw_ps = [format %.6g $detect]"
puts "detect_raw_difference_ps = [format %.4f [expr {abs($detect - $measured)}]]"

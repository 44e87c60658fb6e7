#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval sweep {
    variable deck [file join $sizing::root sizing sweep.sp]
    variable runs [file join $sizing::root build sweep]
    variable currents {1e-6 1.5e-6 2e-6 3e-6 5e-6 10e-6 20e-6 30e-6 50e-6}
    variable targets {i_30 30e-9 i_40 40e-9 i_300 300e-9 i_hold_min 600e-9}
    variable trigger 10e-9
    variable window_factor 4
    variable window_least 50e-9
}

# RUNS
# Every corner and current of a kit, each from rest, with a window of four times the hand dead time.
proc sweep::measure {kit} {
    variable deck
    variable runs
    variable currents
    variable trigger
    variable window_factor
    variable window_least
    set design [sizing::load $kit]
    set template [spice::slurp $deck]
    set jobs {}
    foreach corner [dict keys [dict get $design corners]] {
        foreach current $currents {
            set expected [sizing::dead_bias $design $corner $current]
            set stop [expr {$trigger + max($window_factor * $expected, $window_least)}]
            set body [string map [list \
                @HEADER@ [spice::header $kit [dict get $design corners $corner]] \
                @MODEL@ [file join $sizing::root models spad_$kit.spice] \
                @SETTINGS@ [file join $sizing::root benches $kit settings.spice] \
                @PIXEL@ [file join $sizing::root cells aqr_pixel $kit.spice] \
                @BIAS@ [format %.6g $current] @STOP@ [format %.6g $stop]] $template]
            set key [list $corner $current]
            lappend jobs [list $key $kit [file join $runs $kit $corner [format %g [expr {$current * 1e6}]]u] sweep $body]
        }
    }
    set results [dict create]
    dict for {key outcome} [spice::batch $jobs] {
        lassign $outcome status text
        if {$status ne "ok"} { error "sweep: $kit [join $key { at }] A: $text" }
        set figures [spice::figures $text]
        dict set results $key [dict create \
            dead [expr {[spice::figure $figures dead_ns] * 1e-9}] \
            recharge [expr {[spice::figure $figures recharge_ps] * 1e-12}] \
            energy [expr {[spice::figure $figures event_pj] * 1e-12}]]
    }
    return $results
}

# SETTINGS
# The current that gives a dead time at tt, by straight lines between the sweep's points in log-log.
proc sweep::current_for {results target} {
    variable currents
    set points [lmap current $currents { list $current [dict get $results [list tt $current] dead] }]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first low slow
        lassign $second high fast
        if {$slow >= $target && $fast <= $target} {
            set share [expr {log($target / $slow) / log($fast / $slow)}]
            return [expr {exp(log($low) + $share * log($high / $low))}]
        }
    }
    error "sweep: no current of the sweep gives [expr {$target * 1e9}] ns at tt"
}

proc sweep::settings {results} {
    variable targets
    set settings [dict create]
    dict for {name target} $targets { dict set settings $name [current_for $results $target] }
    return $settings
}

# The bias lines of benches/KIT/settings.spice are this script's, the rest of the file is left as it is.
proc sweep::write_settings {kit settings} {
    set file [file join $sizing::root benches $kit settings.spice]
    set text [spice::slurp $file]
    dict for {name current} $settings {
        set line ".param $name=[format %.3g [expr {$current * 1e6}]]u"
        if {![regsub -line "^\\.param $name=.*\$" $text $line text]} { error "sweep: $file has no $name" }
    }
    spice::write $file $text
}

# DOCUMENT
proc sweep::section {kit results settings} {
    variable currents
    set corners {tt slow_cold slow_hot fast_cold fast_hot}
    set out [list "Against the bias current into the replica at Ve = 0.9 V, from `tclsh sizing/sweep.tcl $kit`:" ""]
    foreach {figure unit scale digits} {dead "Dead time, ns" 1e9 1 recharge "Recharge, ps" 1e12 0 energy "Energy per event, pJ" 1e12 2} {
        set rows {}
        foreach current $currents {
            set row [list [format %.1f [expr {$current * 1e6}]]]
            foreach corner $corners {
                lappend row [format %.${digits}f [expr {[dict get $results [list $corner $current] $figure] * $scale}]]
            }
            lappend rows $row
        }
        lappend out "$unit:" "" [sizing::table [list "I_HOLD, uA" {*}$corners] $rows] ""
    }
    set rows [lmap {name current} $settings { list [string toupper $name] [format %.3g [expr {$current * 1e6}]] }]
    lappend out "The settings at tt, written into benches/$kit/settings.spice:" "" [sizing::table {Setting uA} $rows]
    join $out \n
}

proc sweep::replace {text kit section} {
    sizing::block $text sweep sweep.tcl $kit $section
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set write [expr {"--write" in $argv}]
    set kits [lsearch -all -inline -not $argv --write]
    if {![llength $kits]} { set kits {sky130 sg13g2} }
    set file [file join $sizing::root doc sizing.md]
    foreach kit $kits {
        set results [sweep::measure $kit]
        set settings [sweep::settings $results]
        set section [sweep::section $kit $results $settings]
        if {$write} {
            sweep::write_settings $kit $settings
            spice::write $file [sweep::replace [spice::slurp $file] $kit $section]
        } else {
            puts $section\n
        }
    }
}

#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval sweep {
    variable deck [file join $sizing::root sizing sweep.sp]
    variable runs [file join $sizing::root build sweep]
    variable currents {0.5e-6 0.7e-6 1e-6 1.5e-6 2e-6 3e-6 5e-6 10e-6 20e-6 30e-6 50e-6}
    variable targets {i_30 30e-9 i_40 40e-9 i_300 300e-9 i_hold_min 800e-9}
    variable refined {i_30 dead_30_ns i_40 dead_40_ns i_300 dead_300_ns}  ;# settings the settings bench holds
    variable tolerance 0.002
    variable attempts 4
    variable trigger 10e-9
    variable window_factor 4
    variable window_least 50e-9
}

# NETLIST
# A kit whose configuration names the pixel's layout is swept on the netlist that signoff extracts from it.
# Every kit extracts to the same file, so its models are held to the kit's schematic.
proc sweep::netlist {kit {root ""}} {
    if {$root eq ""} { set root $sizing::root }
    set configuration [file join $root signoff aqr_$kit.toml]
    set schematic [file join $root cells aqr_pixel $kit.spice]
    set layout [file join $root build $kit aqr_pixel.gds]
    if {![regexp -line "^layout = \"build/$kit/aqr_pixel.gds\"" [spice::slurp $configuration]]} { return $schematic }
    set extracted [file join $root build extracted aqr_pixel.spice]
    if {![file readable $extracted]} { error "sweep: no $extracted; run make extract" }
    if {![file readable $layout] || [file mtime $extracted] < [file mtime $layout]} {
        error "sweep: $extracted is older than $layout; run make extract"
    }
    set text [spice::slurp $extracted]
    if {![regexp -line {^\* aqr_pixel, extracted} $text]} { error "sweep: $extracted is no extracted aqr_pixel" }
    set models {}
    foreach {- model} [regexp -all -inline -line {^[Xx]\S+(?:\s+\S+){4}\s+(\S+)} [spice::slurp $schematic]] { lappend models $model }
    foreach {- model} [regexp -all -inline -line {^[Xx]\S+(?:\s+\S+){4}\s+(\S+)} $text] {
        if {$model ni $models} { error "sweep: $extracted holds $model, which the $kit schematic does not use" }
    }
    return $extracted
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
    set pixel [netlist $kit]
    set jobs {}
    foreach corner [dict keys [dict get $design corners]] {
        foreach current $currents {
            set expected [sizing::dead_bias $design $corner $current]
            set stop [expr {$trigger + max($window_factor * $expected, $window_least)}]
            set body [string map [list \
                @HEADER@ [spice::header $kit [dict get $design corners $corner]] \
                @MODEL@ [file join $sizing::root models spad_$kit.spice] \
                @SETTINGS@ [file join $sizing::root benches $kit settings.spice] \
                @PIXEL@ $pixel \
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
# The two points of the sweep at tt whose dead times bracket a target, as low current, its dead time, high
# current, its dead time.
proc sweep::bracket {results target} {
    variable currents
    set points [lmap current $currents { list $current [dict get $results [list tt $current] dead] }]
    foreach first [lrange $points 0 end-1] second [lrange $points 1 end] {
        lassign $first low slow
        lassign $second high fast
        if {$slow >= $target && $fast <= $target} { return [list $low $slow $high $fast] }
    }
    error "sweep: no current of the sweep gives [expr {$target * 1e9}] ns at tt"
}

# The current that gives a dead time at tt, by straight lines between the sweep's points in log-log.
proc sweep::current_for {results target} {
    lassign [bracket $results $target] low slow high fast
    set share [expr {log($target / $slow) / log($fast / $slow)}]
    expr {exp(log($low) + $share * log($high / $low))}
}

proc sweep::settings {results} {
    variable targets
    set settings [dict create]
    dict for {name target} $targets { dict set settings $name [current_for $results $target] }
    return $settings
}

# REFINEMENT
# The settings bench reads the dead time at tt with its own step, and each current is scaled by the local
# slope of the sweep until every dead time lies within the tolerance of its target.
proc sweep::bench_figures {text names} {
    set line [lsearch -inline -regexp [split $text \n] {^settings tt\M.*:}]
    if {$line eq ""} { error "sweep: the settings bench printed no line at tt" }
    set figures [dict create]
    foreach name $names {
        if {![regexp "\\m$name=(\[^,\\s\]+)" $line - value] || ![string is double -strict $value]} {
            error "sweep: the settings bench printed no number for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc sweep::slope {results target} {
    lassign [bracket $results $target] low slow high fast
    expr {log($fast / $slow) / log($high / $low)}
}

# The next current for a dead time read at a current, on the sweep's slope in log-log.
proc sweep::step {current dead target slope} {
    if {!($dead > 0) || !($current > 0)} { error "sweep: no dead time to refine from ($dead s at $current A)" }
    expr {$current * exp(log($target / $dead) / $slope)}
}

proc sweep::refine {kit results settings} {
    variable refined
    variable targets
    variable tolerance
    variable attempts
    set slopes [dict create]
    dict for {name figure} $refined { dict set slopes $name [slope $results [dict get $targets $name]] }
    for {set attempt 1} {$attempt <= $attempts} {incr attempt} {
        set command [list signoff sim signoff/aqr_$kit.toml settings --corner tt]
        dict for {name figure} $refined { lappend command --at $name=[format %.4g [dict get $settings $name]] }
        if {[catch {exec -ignorestderr {*}$command 2>@1} text]} { error "sweep: [join $command]: $text" }
        set figures [bench_figures $text [dict values $refined]]
        set done 1
        dict for {name figure} $refined {
            set target [dict get $targets $name]
            set dead [expr {[dict get $figures $figure] * 1e-9}]
            puts "sweep: $kit attempt $attempt, [string toupper $name] [format %.4g [dict get $settings $name]] A gives [format %.3f [expr {$dead * 1e9}]] ns"
            if {abs($dead - $target) > $tolerance * $target} {
                set done 0
                dict set settings $name [step [dict get $settings $name] $dead $target [dict get $slopes $name]]
            }
        }
        if {$done} { return $settings }
    }
    error "sweep: $kit settings not within [expr {$tolerance * 100}] % after $attempts runs of the settings bench"
}

# The bias lines of benches/KIT/settings.spice are this script's, the rest of the file is left as it is.
proc sweep::write_settings {kit settings} {
    set file [file join $sizing::root benches $kit settings.spice]
    set text [spice::slurp $file]
    dict for {name current} $settings {
        set line ".param $name=[format %.4g [expr {$current * 1e6}]]u"
        if {![regsub -line "^\\.param $name=.*\$" $text $line text]} { error "sweep: $file has no $name" }
    }
    spice::write $file $text
}

# DOCUMENT
proc sweep::section {kit results settings pixel} {
    variable currents
    set corners {tt slow_cold slow_hot fast_cold fast_hot}
    set source [expr {[string match *extracted* $pixel] ? "the extracted netlist of the layout" : "the schematic"}]
    set out [list "Against the bias current into the replica at Ve = 0.9 V, on $source, from `tclsh sizing/sweep.tcl $kit`:" ""]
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
    set how [expr {[string match *extracted* $pixel] ? ", refined by the settings bench to within 0.2 % of their dead times" : ""}]
    lappend out "The settings at tt$how, written into benches/$kit/settings.spice:" "" [sizing::table {Setting uA} $rows]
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
        if {[regexp {\[\[bench\]\]\nname = "settings"} [spice::slurp [file join $sizing::root signoff aqr_$kit.toml]]]} {
            set settings [sweep::refine $kit $results $settings]
        }
        set section [sweep::section $kit $results $settings [sweep::netlist $kit]]
        if {$write} {
            sweep::write_settings $kit $settings
            spice::write $file [sweep::replace [spice::slurp $file] $kit $section]
        } else {
            puts $section\n
        }
    }
}

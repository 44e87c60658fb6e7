#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]
source [file join $sizing::root tools raw.tcl]

namespace eval compare {
    variable deck [file join $sizing::root sizing compare.sp]
    variable runs [file join $sizing::root build compare]
    variable limit 8                 ;# ngspice runs at once
    variable steps 7                 ;# VHOLD points from VSS to the VHOLD of i_hold_min
    variable currents {1e-6 2e-6 5e-6 1e-5 2e-5 5e-5}
    variable trigger 10e-9
    variable window_factor 4
    variable window_least 50e-9
    variable step_share 2500         ;# largest time step as a share of the window
    variable step_least 5e-12
    variable step_most 1e-9
    variable strong 0.2              ;# overdrive of M5 taken as strong inversion
}

# POINTS
proc compare::i_hold_min {kit} {
    set file [file join $sizing::root benches $kit settings.spice]
    if {![regexp -line {^\.param\s+i_hold_min\s*=\s*(\S+)} [spice::slurp $file] - value]} {
        error "compare: [file tail [file dirname $file]]/settings.spice has no i_hold_min"
    }
    sizing::spice_number $value
}

# A name, the kind and the setting of every point, with the dead time expected by hand, which sets the window.
# The refined model has no value where M5 is off, and near the threshold it runs far past the real dead time,
# so a VHOLD point expects no more than the bias point of i_hold_min, which holds M5's gate highest.
proc compare::points {design bias_least} {
    variable steps
    variable currents
    vanq::kit [dict get $design kit]
    set vdd [dict get $design corners tt vdd]
    set longest [sizing::dead_bias $design tt $bias_least]
    set top [expr {$vdd - [sizing::replica_drop $design tt $bias_least]}]
    set points {}
    for {set index 0} {$index < $steps} {incr index} {
        set vhold [expr {$top * $index / ($steps - 1.0)}]
        set expected $longest
        if {![catch {sizing::dead_vhold $design tt $vhold} time]} { set expected [expr {min($time, $longest)}] }
        lappend points [dict create name vhold_$index kind vhold setting $vhold expected $expected]
    }
    foreach current [lsort -real [list {*}$currents $bias_least]] {
        set name [expr {$current == $bias_least ? "bias_i_hold_min" : "bias_[format %g [expr {$current * 1e6}]]u"}]
        lappend points [dict create name $name kind bias setting $current expected [sizing::dead_bias $design tt $current]]
    }
    return $points
}

# DECKS
proc compare::window {expected} {
    variable window_factor
    variable window_least
    expr {max($window_factor * $expected, $window_least)}
}

proc compare::number {value} { format %.6g $value }

proc compare::body {design point} {
    variable deck
    variable trigger
    variable step_share
    variable step_least
    variable step_most
    set root $sizing::root
    set kit [dict get $design kit]
    set window [window [dict get $point expected]]
    set largest [expr {max(min($window / $step_share, $step_most), $step_least)}]
    set setting [number [dict get $point setting]]
    if {[dict get $point kind] eq "vhold"} {
        set hold "vhold vhold 0 $setting"
        set rest $setting
    } else {
        set vdd [dict get $design corners tt vdd]
        set rest [number [expr {$vdd - [sizing::replica_drop $design tt [dict get $point setting]]}]]
        set hold [join [list "xbias vhold bias_supply replica" "vbias_supply bias_supply 0 {vdd}" "ibias vhold 0 $setting"] \n]
    }
    set text [string map [list \
        @HEADER@ [spice::header $kit [dict get $design corners tt]] \
        @MODEL@ [file join $root models spad_$kit.spice] \
        @SETTINGS@ [file join $root benches $kit settings.spice] \
        @PIXEL@ [file join $root cells aqr_pixel $kit.spice] \
        @HOLD@ $hold \
        @VHOLD@ $rest \
        @TRIGGER@ [number $trigger] \
        @STEP@ [number [expr {$largest / 10}]] \
        @STOP@ [number [expr {$trigger + $window}]] \
        @MAXSTEP@ [number $largest]] [spice::slurp $deck]]
    if {[regexp {@\w+@} $text token]} { error "compare: $token of compare.sp is not filled" }
    return $text
}

# RUNS
proc compare::run {jobs} {
    variable limit
    spice::batch [lmap job $jobs { linsert $job 3 compare }] $limit
}

# MEASURES
# Both widths in s: the deck's .meas, and the first pulse in its raw file after the trigger.
proc compare::widths {folder log} {
    set figures [spice::figures $log]
    set measured [expr {[spice::figure $figures dead_ns] * 1e-9}]
    set trigger [expr {[spice::figure $figures trigger_ns] * 1e-9}]
    set level [spice::figure $figures half_v]
    set plot [raw::read_one [file join $folder dead.raw]]
    set width [raw::first_pulse [raw::vector $plot time] [raw::vector $plot v(out)] $level $trigger]
    dict create measured $measured raw $width
}

proc compare::share {first second} {
    expr {100.0 * abs($first - $second) / max(abs($first), abs($second))}
}

# Every figure of one point, or an error that names what could not be had.
# The hand models read the rules of the kit last selected in vanq, so the design's kit is selected first.
proc compare::figures {design point folder log} {
    vanq::kit [dict get $design kit]
    set vdd [dict get $design corners tt vdd]
    set threshold [sizing::get $design tt m5.vth]
    set setting [dict get $point setting]
    set figures [widths $folder $log]
    dict set figures difference [share [dict get $figures raw] [dict get $figures measured]]

    if {[dict get $point kind] eq "vhold"} {
        set vhold $setting
        set refined [expr {[catch {sizing::dead_vhold $design tt $vhold} time] ? "" : $time}]
        set m5 [sizing::part $design m5]
        set equation [expr {[catch {sizing::equation3 [sizing::get $design tt m8.capacitance_half] \
            [sizing::get $design tt m5.mu_cox] [dict get $m5 w] [dict get $m5 l] $vdd $vhold $threshold} time] ? "" : $time}]
    } else {
        set vhold [spice::figure [spice::figures $log] vhold_v]
        dict set figures vhold_hand [expr {$vdd - [sizing::replica_drop $design tt $setting]}]
        set refined [sizing::dead_bias $design tt $setting]
        set equation [expr {[catch {sizing::equation3_bias $design tt $setting} time] ? "" : $time}]
    }
    dict set figures vhold $vhold
    dict set figures overdrive [expr {$vdd - $vhold - $threshold}]
    dict set figures refined $refined
    dict set figures equation $equation
    foreach name {refined equation} {
        set value [dict get $figures $name]
        dict set figures ${name}_ratio [expr {$value eq "" ? "" : $value / [dict get $figures measured]}]
    }
    return $figures
}

# Runs every point of the kits at tt and Ve = 0.9 V. Each point holds its run's status, and its figures or
# the problem that kept them back.
proc compare::measure {kits} {
    variable runs
    set jobs {}
    set results [dict create]
    foreach kit $kits {
        set design [sizing::load $kit]
        set least [i_hold_min $kit]
        dict set results $kit [dict create design $design i_hold_min $least points {}]
        foreach point [points $design $least] {
            set folder [file join $runs $kit [dict get $point name]]
            dict set point folder $folder
            dict set results $kit points [dict get $point name] $point
            set key [list $kit [dict get $point name]]
            if {[catch {body $design $point} body]} {
                dict set results $kit points [dict get $point name] problem $body
                continue
            }
            lappend jobs [list $key $kit $folder $body]
        }
    }

    set outcomes [run $jobs]
    dict for {key outcome} $outcomes {
        lassign $key kit name
        lassign $outcome status text
        set point [dict get $results $kit points $name]
        if {$status ne "ok"} {
            dict set point problem $text
        } elseif {[catch {figures [dict get $results $kit design] $point [dict get $point folder] $text} figures]} {
            dict set point problem $figures
        } else {
            dict set point figures $figures
        }
        dict set results $kit points $name $point
    }
    return $results
}

# SECTION
proc compare::ns {value} { sizing::fixed 2 [expr {$value eq "" ? "" : $value * 1e9}] }

# The simulated and hand columns of a point, or the run's problem in their place.
proc compare::columns {point} {
    if {![dict exists $point figures]} {
        set problem [string map {| /} [lindex [split [dict get $point problem] \n] 0]]
        return [list "run failed: $problem" - - - - - - -]
    }
    set figures [dict get $point figures]
    list [sizing::fixed 3 [dict get $figures overdrive]] \
        [sizing::fixed 3 [expr {[dict get $figures measured] * 1e9}]] [sizing::fixed 3 [expr {[dict get $figures raw] * 1e9}]] \
        [sizing::fixed 3 [dict get $figures difference]] \
        [ns [dict get $figures refined]] [ns [dict get $figures equation]] \
        [sizing::fixed 2 [dict get $figures refined_ratio]] [sizing::fixed 2 [dict get $figures equation_ratio]]
}

proc compare::section {kit {results ""}} {
    if {$results eq ""} { set results [measure [list $kit]] }
    set result [dict get $results $kit]
    set design [dict get $result design]
    set least [dict get $result i_hold_min]
    set command "tclsh sizing/compare.tcl $kit"
    set last ""
    set vhold_rows {}
    set bias_rows {}
    dict for {name point} [dict get $result points] {
        set setting [dict get $point setting]
        if {[dict get $point kind] eq "vhold"} {
            lappend vhold_rows [list [sizing::fixed 3 $setting] {*}[columns $point]]
            set last $setting
            continue
        }
        set label [sizing::fixed 2 [expr {$setting * 1e6}]]
        if {$setting == $least} { append label " (i_hold_min)" }
        set hand [sizing::fixed 3 [expr {[dict get $design corners tt vdd] - [sizing::replica_drop $design tt $setting]}]]
        set simulated -
        if {[dict exists $point figures]} { set simulated [sizing::fixed 3 [dict get $point figures vhold]] }
        lappend bias_rows [list $label $simulated $hand {*}[columns $point]]
    }
    set measures {{.meas, ns} {Raw, ns} {Raw against .meas, %} {Refined, ns} {Equation (3), ns} {Refined / .meas} {Equation (3) / .meas}}
    set out {}
    lappend out "Dead time of the pixel schematic at tt and Ve = 0.9 V with VHOLD forced from VSS to [sizing::fixed 3 $last] V, the replica's VHOLD at i_hold_min = [sizing::fixed 2 [expr {$least * 1e6}]] uA by the device table, from `$command`:" ""
    lappend out [sizing::table [list {VHOLD, V} {Overdrive of M5, V} {*}$measures] $vhold_rows] ""
    lappend out "Dead time of the pixel schematic at tt and Ve = 0.9 V with the bias current into the replica, from `$command`:" ""
    lappend out [sizing::table [list {I_HOLD, uA} {VHOLD simulated, V} {VHOLD by hand, V} {Overdrive of M5, V} {*}$measures] $bias_rows]
    join $out \n
}

proc compare::replace {text kit section} {
    sizing::block $text compare compare.tcl $kit $section
}

proc compare::problems {results} {
    set lines {}
    dict for {kit result} $results {
        dict for {name point} [dict get $result points] {
            if {[dict exists $point problem]} { lappend lines "$kit $name: [dict get $point problem]" }
        }
    }
    return $lines
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set write [expr {"--write" in $argv}]
    set kits [lsearch -all -inline -not $argv --write]
    if {![llength $kits]} { set kits {sky130 sg13g2} }
    set results [compare::measure $kits]
    set problems [compare::problems $results]
    if {[llength $problems]} {
        puts stderr [join $problems \n]
        exit 1
    }
    set file [file join $sizing::root doc sizing.md]
    foreach kit $kits {
        set section [compare::section $kit $results]
        if {$write} {
            spice::write $file [compare::replace [spice::slurp $file] $kit $section]
        } else {
            puts $section\n
        }
    }
}

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing primitives.tcl]

set kits {sky130 sg13g2}

# RUNS
# Both kits run in one batch, at most primitives::limit decks at once.
set start [clock milliseconds]
set results [primitives::measure $kits]
set seconds [expr {([clock milliseconds] - $start) / 1000.0}]

proc comparison {kit name} {
    global results
    set result [dict get $results $kit]
    if {[llength [dict get $result problems]]} { error [join [dict get $result problems] \n] }
    foreach entry [primitives::comparisons $kit [dict get $result figures]] {
        if {[lindex $entry 0] eq $name} { return $entry }
    }
    error "no comparison $name for $kit"
}

# AGREEMENT
test primitives-agree-above-inside {29.9 % above the hand figure passes} -body {
    format %.3f [primitives::agree case 1.299 1.0]
} -result 1.299

test primitives-agree-above-past {30.1 % above the hand figure fails} -body {
    primitives::agree case 1.301 1.0
} -returnCodes error -match glob -result {*ratio 1.301, outside 30 %}

test primitives-agree-below-inside {29.9 % below the hand figure passes} -body {
    format %.3f [primitives::agree case 0.701 1.0]
} -result 0.701

test primitives-agree-below-past {30.1 % below the hand figure fails} -body {
    primitives::agree case 0.699 1.0
} -returnCodes error -match glob -result {*ratio 0.699, outside 30 %}

test primitives-agree-missing {a missing simulated figure fails} -body {
    primitives::agree case "" 1.0
} -returnCodes error -result {primitives: case has no simulated figure}

test primitives-agree-missing-hand {a missing hand figure fails} -body {
    primitives::agree case 1.0 ""
} -returnCodes error -result {primitives: case has no hand figure}

test primitives-agree-garbled {a figure that is no number fails} -body {
    primitives::agree case 6.8e-14fF 6.8e-14
} -returnCodes error -result {primitives: the simulated figure of case is '6.8e-14fF', not a number}

# LOGS
# A set of logs with every figure the script reads. Each case below spoils one of them.
proc logs {{changes {}}} {
    set moscap {p_zero 6.8e-14 p_vdd 2.8e-14 n_zero 2.0e-14 n_vdd 6.4e-14
        p_zero_slow 6.8e-14 p_vdd_slow 2.8e-14 n_zero_slow 2.0e-14 n_vdd_slow 6.4e-14 p_swing 6.0e-14}
    set starved {vp_v 0.65 vp_least 0.6 out_start 1e-7 delay 4.6e-8 current_mean 1.1e-6}
    set logs [dict create moscap $moscap starved_1u $starved starved_10u [dict replace $starved delay 4.6e-9 current_mean 1.1e-5]]
    foreach {log name value} $changes {
        if {$value eq "-"} {
            dict set logs $log [dict remove [dict get $logs $log] $name]
        } else {
            dict set logs $log [dict replace [dict get $logs $log] $name $value]
        }
    }
    set texts [dict create]
    dict for {log values} $logs {
        dict set texts $log [join [lmap {name value} $values { string cat "$name = " $value }] \n]
    }
    dict create corner [dict create vdd 1.8] logs $texts
}

test primitives-logs-complete {a complete set of logs gives its figures} -body {
    set figures [primitives::figures sky130 [logs]]
    list [dict get $figures prim_moscap_p zero] [dict get $figures delays 1e-5 delay]
} -result {6.8e-14 4.6e-9}

test primitives-logs-missing {a log without the delay fails} -body {
    primitives::figures sky130 [logs {starved_10u delay -}]
} -returnCodes error -result {spice: the run printed no figure delay}

test primitives-logs-garbled {a log with a garbled capacitance fails} -body {
    primitives::figures sky130 [logs {moscap p_zero 6.8e-14x}]
} -returnCodes error -result {spice: the run printed no figure p_zero}

test primitives-logs-frequency {a capacitance that changes with frequency fails} -body {
    primitives::figures sky130 [logs {moscap n_vdd_slow 6.6e-14}]
} -returnCodes error -match glob -result {*the channel does not follow}

test primitives-logs-settled {OUT that is not low before the edge fails} -body {
    primitives::figures sky130 [logs {starved_1u out_start 0.5}]
} -returnCodes error -match glob -result {*not settled low}

# OXIDE
test primitives-oxide-missing {a kit without its model card fails} -setup {
    set saved [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}]
    set env(PDK_ROOT) [file join $root build tests nopdk]
} -body {
    primitives::oxide sg13g2 sg13_lv_pmos
} -cleanup {
    if {$saved eq ""} { unset env(PDK_ROOT) } else { set env(PDK_ROOT) $saved }
} -returnCodes error -match glob -result {primitives: no model file */nopdk/*}

# COMPARISONS
foreach kit $kits {
    foreach name [list prim_moscap_p prim_moscap_n {*}[lmap current $primitives::currents { string cat delay_ [primitives::label $current] }]] {
        test primitives-$kit-$name "$name of $kit is within 30 % of its hand figure" -body {
            lassign [comparison $kit $name] - measured hand
            primitives::agree $name $measured $hand
            set outcome ok
        } -result ok
    }

    # DOCUMENT
    # Every line of the block but the one that names the command and date, as printed.
    test primitives-document-$kit "doc/primitives.md holds the figures of $kit as a fresh run prints them" -body {
        set text [spice::slurp [file join $root doc primitives.md]]
        set written [primitives::printed $text $kit]
        set stub "<!-- primitives $kit: made by tclsh sizing/primitives.tcl $kit --write -->\n<!-- end of primitives $kit -->"
        set fresh [primitives::printed [primitives::replace $stub $kit [primitives::section $kit $results command date]] $kit]
        primitives::stamp $text $kit
        set lines {}
        foreach old $written new $fresh {
            if {$old ne $new} { lappend lines "written: $old" "fresh:   $new" }
        }
        expr {[llength $lines] ? [join $lines \n] : "same"}
    } -result same
}

test primitives-block-missing {a document without the block fails} -body {
    primitives::printed "# Primitives\n" sky130
} -returnCodes error -result {primitives: doc/primitives.md has no primitives block for sky130}

# KITS
test primitives-nokit {an unknown kit is refused before any run} -body {
    primitives::measure nokit
} -returnCodes error -result {spice: unknown kit 'nokit'; the kits are sky130, sg13g2}

test primitives-nokit-script {the script refuses an unknown kit and fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root sizing primitives.tcl] nokit} message] \
        [string match "*unknown kit 'nokit'*" $message]
} -result {1 1}

puts "\nprimitives: [llength [primitives::problems $results]] problems, [format %.1f $seconds] s for both kits"
cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools spice.tcl]

set cases [file join $here cases]
set runs [file join $root build tests deadtime]

# The measures that a bench may fail, from the sky130 configuration.
proc may_fail {bench} {
    global root
    set text [spice::slurp [file join $root signoff aqr_sky130.toml]]
    foreach block [split [regsub -all {\[\[bench\]\]} $text \x01] \x01] {
        if {![regexp -line "^name = \"$bench\"\$" $block]} { continue }
        if {![regexp -line {^may_fail = \[(.*)\]$} $block - list]} { return {} }
        return [regexp -all -inline {[a-z_]+} $list]
    }
    error "no bench $bench in the sky130 configuration"
}

# Runs a bench on a stand-in pixel in a fresh folder: for the dead-time benches one whose two events last first and
# second ns, for the quench bench one of tests/cases/quench_standin.spice. A failed measure that the bench's
# may_fail lists is passed over as signoff does, and any other error fails the run.
proc bench {bench name first second {reset "rreset reset vss 1k"}} {
    global cases runs root
    set folder [file join $runs $bench $name]
    file delete -force $folder
    file mkdir $folder
    set standin [string map [list @FIRST@ ${first}n @SECOND@ ${second}n @RESET@ $reset] \
        [spice::slurp [file join $cases [expr {$bench eq "quench" ? "quench_standin.spice" : "dead_standin.spice"}]]]]
    spice::write [file join $folder standin.spice] $standin
    set lines [split [spice::slurp [file join $root benches $bench.sp]] \n]
    spice::write [file join $folder $bench.sp] [join [linsert $lines 1 ".include standin.spice"] \n]
    spice::write [file join $folder .spiceinit] [spice::init sky130]\n
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $bench.sp -o $bench.log < /dev/null 2>@1} output]
    cd $here
    if {$failed} { error "$bench $name: ngspice failed: $output" }
    set text [spice::slurp [file join $folder $bench.log]]
    set allowed [may_fail $bench]
    foreach line [split $text \n] {
        if {[regexp {^Error: measure\s+(\w+)\s} $line - measure] && $measure in $allowed} { continue }
        if {[regexp {^\s*meas tran (\w+) .* failed!$} $line - measure] && $measure in $allowed} { continue }
        if {[string match "Circuit: *" $line] || [regexp {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $line]} { continue }
        if {[regexp -nocase {error|fatal|no such vector|not available|failed|singular|timestep too small} $line]} {
            error "$bench $name: [string trim $line]"
        }
    }
    spice::figures $text
}

# The named figures, each rounded to 1 fs so that interpolation leaves no trace.
proc pick {figures args} {
    lmap name $args { format %.6f [spice::figure $figures $name] }
}

# DEADTIME
# The stand-in's windows are 12 ns at VSS and 40 ns at I_HOLD_MIN, and the bench's is 60 ns at I_30.
test deadtime-second-longer {the row at VSS takes the second event, the row at I_HOLD_MIN the first} -body {
    set figures [bench deadtime second_longer 5 6]
    pick $figures dead_min_ns dead_min_first_ns dead_min_second_ns dead_max_ns dead_max_first_ns dead_max_second_ns \
        repeat_ns dead_30_first_ns dead_30_second_ns fired_min fired_max fired_30
} -result {6.000000 5.000000 6.000000 5.000000 5.000000 6.000000 1.000000 5.000000 6.000000 1.000000 1.000000 1.000000}

test deadtime-first-longer {the row at VSS takes the first event, the row at I_HOLD_MIN the second} -body {
    set figures [bench deadtime first_longer 6 5]
    pick $figures dead_min_ns dead_max_ns repeat_ns
} -result {6.000000 5.000000 -1.000000}

# The row dead_time_repeat holds repeat_ns within 0.3 ns.
test deadtime-repeat-past {a second event 0.31 ns longer than the first} -body {
    pick [bench deadtime repeat_past 5 5.31] repeat_ns
} -result 0.310000

test deadtime-second-missing {a second event that outlasts every window} -body {
    set figures [bench deadtime second_missing 5 200]
    pick $figures dead_min_ns dead_min_first_ns dead_max_ns dead_max_first_ns repeat_ns dead_30_second_ns fired_min \
        rest_min_second
} -result {12.000000 5.000000 0.000000 5.000000 60.000000 60.000000 0.000000 1.000000}

# OUT is still high at every second trigger, so no second event finds the pixel at rest.
test deadtime-not-at-rest {a first event that outlasts every window} -body {
    set figures [bench deadtime not_at_rest 130 5]
    pick $figures dead_min_ns dead_max_ns repeat_ns rest_min_second rest_max_second rest_30_second \
        dead_min_second_ns dead_max_second_ns dead_30_second_ns
} -result {12.000000 0.000000 60.000000 0.000000 0.000000 0.000000 12.000000 0.000000 60.000000}

test deadtime-paced {every fall lies in its span at I_HOLD_MIN and I_30} -body {
    pick [bench deadtime second_longer 5 6] paced_max_first paced_max_second paced_30_first paced_30_second
} -result {1.000000 1.000000 1.000000 1.000000}

test deadtime-no-reset {a pixel without the node RESET fails the run} -body {
    bench deadtime no_reset 5 6 ""
} -returnCodes error -match glob -result {deadtime no_reset: *reset*}

# DEADMC
test deadmc-second-longer {dead_ns reads the second event, 0.01 ns past the 3 ns of the spread row} -body {
    pick [bench deadmc second_longer 31 33.01] dead_ns width_ns width_first_ns fired
} -result {3.010000 33.010000 31.000000 1.000000}

test deadmc-first-longer {dead_ns reads the second event when the first is longer} -body {
    pick [bench deadmc first_longer 33 31] dead_ns width_ns width_first_ns
} -result {1.000000 31.000000 33.000000}

test deadmc-not-at-rest {OUT is still high at the second trigger, so dead_ns is the window} -body {
    pick [bench deadmc not_at_rest 110 31] dead_ns rest_first rest_second
} -result {60.000000 1.000000 0.000000}

test deadmc-second-missing {a second event at rest without a fall voids the run} -body {
    bench deadmc second_missing 31 200
} -returnCodes error -match glob -result {deadmc second_missing: *down*}

# SETTINGS
# The windows are 40, 53.5 and 400 ns.
test settings-second-longer {each setting reads the second event} -body {
    set figures [bench settings second_longer 20 22]
    pick $figures dead_30_ns dead_30_first_ns dead_40_ns dead_40_first_ns dead_300_ns dead_300_first_ns \
        fired_30 fired_40 fired_300
} -result {22.000000 20.000000 22.000000 20.000000 22.000000 20.000000 1.000000 1.000000 1.000000}

test settings-first-longer {each setting reads the second event when the first is longer} -body {
    pick [bench settings first_longer 22 20] dead_30_ns dead_40_ns dead_300_ns dead_300_first_ns
} -result {20.000000 20.000000 20.000000 22.000000}

test settings-window-past {a second event that falls 0.1 ns past the window of I_30 only} -body {
    pick [bench settings window_past 20 39.6] dead_30_ns dead_40_ns dead_300_ns fired_30
} -result {40.000000 39.600000 39.600000 0.000000}

test settings-not-at-rest {OUT is still high at the second trigger of I_30 only} -body {
    pick [bench settings not_at_rest 45 20] dead_30_ns rest_30_second dead_40_ns rest_40_second
} -result {40.000000 0.000000 20.000000 1.000000}

test settings-no-reset {a pixel without the node RESET fails the run} -body {
    bench settings no_reset 20 22 ""
} -returnCodes error -match glob -result {settings no_reset: *reset*}

# QUENCH AGREEMENT
# The stand-in's current falls through a tenth of its peak at the first time and A crosses the level of the voltage
# definition at the second, in ns after the trigger.
test quench-agreement-current-first {current quench 200 ps and voltage quench 300 ps agree within a third} -body {
    lmap value [pick [bench quench current_first 0.2 0.3] quench_ps quench_v_ps agree_pct fired] { format %.4f $value }
} -result {200.0000 300.0000 33.3333 1.0000}

test quench-agreement-voltage-first {the same times in the other order give the same share of the larger} -body {
    lmap value [pick [bench quench voltage_first 0.3 0.2] quench_ps quench_v_ps agree_pct fired] { format %.4f $value }
} -result {300.0000 200.0000 33.3333 1.0000}

test quench-agreement-past {200 ps against 401 ps is just past 50 %} -body {
    format %.4f [pick [bench quench agreement_past 0.2 0.401] agree_pct]
} -result 50.1247

test quench-agreement-not-fired {a pixel whose A never rises prints the window twice and 100 %} -body {
    pick [bench quench not_fired 0.2 100] quench_ps quench_v_ps agree_pct fired
} -result {5000.000000 5000.000000 100.000000 0.000000}

test quench-no-reset {a pixel without the node RESET fails the run} -body {
    bench quench no_reset 0.2 0.3 ""
} -returnCodes error -match glob -result {quench no_reset: *reset*}

cleanupTests

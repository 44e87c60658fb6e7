package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools raw.tcl]
source [file join $root tools grid.tcl]

# FIRST GRID
test grid-first-spans {every step up to the recharge span's last, then every fifth} -body {
    grid::first {{3 1} {15 5}}
} -result {0 1 2 3 5 10 15}

test grid-first-plateau {every fifth step, then every 25th on the plateau} -body {
    grid::first {{12 5} {75 25}}
} -result {0 5 10 25 50 75}

test grid-first-last {the last step is taken when it is no multiple of the stride} -body {
    grid::first {{12 5}}
} -result {0 5 10 12}

test grid-first-empty {a span with the last of the one before is empty} -body {
    grid::first {{10 5} {10 25}}
} -result {0 5 10}

test grid-first-backwards {a span that ends before the one before fails} -body {
    grid::first {{10 5} {8 25}}
} -returnCodes error -result {grid: span '8 25' ends before step 10}

test grid-first-garbled {a stride that is no whole number fails} -body {
    grid::first {{10 5} {50 2.5}}
} -returnCodes error -result {grid: stride '2.5' is not a whole number of at least 1}

test grid-first-none {no span fails} -body {
    grid::first {}
} -returnCodes error -result {grid: no span}

# REFINEMENT
test grid-between-differ {neighbours that end differently are refined to the stride} -body {
    grid::between {{0 {1 0 0 0 0}} {25 {1 1 1 0 0}} {50 {1 1 1 0 0}}} 5
} -result {{5 10 15 20}}

test grid-between-differ-reversed {the same with the outcomes in the other order} -body {
    grid::between {{0 {1 1 1 0 0}} {25 {1 0 0 0 0}} {50 {1 0 0 0 0}}} 5
} -result {{5 10 15 20}}

test grid-between-agree {neighbours that end alike are not refined} -body {
    grid::between {{0 {1 1 1 0 0}} {25 {1 1 1 0 0}} {50 {1 1 1 0 0}}} 5
} -result {}

test grid-between-one-flag {one flag alone marks an interval, at either end of the grid} -body {
    list [grid::between {{0 {1 1 0 0 0}} {5 {1 1 1 0 0}} {10 {1 1 1 0 0}}} 1] \
        [grid::between {{0 {1 1 1 0 0}} {5 {1 1 1 0 0}} {10 {1 1 1 1 0}}} 1]
} -result {{{1 2 3 4}} {{6 7 8 9}}}

test grid-between-two {two intervals that differ are refined apart} -body {
    grid::between {{0 a} {5 b} {10 b} {15 a}} 1
} -result {{1 2 3 4} {11 12 13 14}}

test grid-between-off-lattice {an interval from a step off the stride's lattice takes only the stride's multiples} -body {
    grid::between {{37 a} {50 b}} 5
} -result {{40 45}}

test grid-between-adjacent {neighbours one stride apart give nothing} -body {
    list [grid::between {{4 a} {5 b}} 1] [grid::between {{5 a} {10 b}} 5]
} -result {{} {}}

test grid-between-order {steps out of order fail} -body {
    grid::between {{0 a} {25 b} {20 b}} 5
} -returnCodes error -result {grid: step 20 follows step 25}

test grid-between-garbled-step {a step that is no whole number fails} -body {
    grid::between {{0 a} {2x b}} 1
} -returnCodes error -result {grid: step '2x' is not a whole number of at least 0}

test grid-between-garbled-case {a case without its outcome fails} -body {
    grid::between {{0 a} {5}} 1
} -returnCodes error -result {grid: case '5' is not a step and an outcome}

test grid-between-stride {a stride of 0 fails} -body {
    grid::between {{0 a} {5 b}} 0
} -returnCodes error -result {grid: stride '0' is not a whole number of at least 1}

# SYNTHETIC WAVEFORMS
# The waves of tests/cases/modes_waves.txt, sampled at every corner of any of their signals, in s, V and A.
proc case_waves {names {variant ""}} {
    global here
    set channel [open [file join $here cases modes_waves.txt]]
    set text [join [lsearch -all -inline -not -regexp [split [read $channel] \n] {^\s*#}] \n]
    close $channel
    set corners [dict get $text {*}$names]
    if {$variant ne ""} { set corners [dict merge $corners [dict get $text rearm_variants $variant]] }
    set times {}
    dict for {key points} $corners {
        foreach {time value} $points { lappend times $time }
    }
    set times [lsort -real -unique $times]
    set waves [dict create time [lmap time $times { expr {$time * 1e-9} }]]
    dict for {key points} $corners {
        set scale [expr {$key eq "current" ? 1e-6 : 1.0}]
        dict set waves $key [lmap time $times { piecewise $points $time $scale }]
    }
    return $waves
}

# The value of a piecewise-linear line at a time, scaled. A value that is no number is taken as it stands.
proc piecewise {points time scale} {
    foreach {t0 v0} [lrange $points 0 1] break
    foreach {t1 v1} [lrange $points 2 end] {
        if {$time <= $t1} {
            if {![string is double -strict $v0] || ![string is double -strict $v1]} { return [expr {$time == $t1 ? $v1 : $v0}] }
            if {$t1 == $t0} { return [expr {$v1 * $scale}] }
            return [expr {($v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)) * $scale}]
        }
        set t0 $t1
        set v0 $v1
    }
    expr {$v0 * $scale}
}

# RESET PULSE
test grid-reset-width {the reset pulse from half of VDD up to half of VDD down, after the trigger} -body {
    format %.4f [expr {[grid::pulse_width [case_waves {reset}] narrow 0.9 10e-9 12e-9] * 1e9}]
} -result 1.1000

test grid-reset-past {a pulse of 2.01 ns reads past the 2 ns of reset_window} -body {
    format %.4f [expr {[grid::pulse_width [case_waves {reset}] wide 0.9 10e-9 12e-9] * 1e9}]
} -result 2.0100

test grid-reset-no-fall {a pulse without its fall gives the window} -body {
    grid::pulse_width [case_waves {reset}] no_fall 0.9 10e-9 12e-9
} -result 12e-9

test grid-reset-none {no pulse after the trigger gives the window, though RSTN held RESET high before it} -body {
    grid::pulse_width [case_waves {reset}] none 0.9 10e-9 12e-9
} -result 12e-9

test grid-reset-garbled {a sample that is no number fails} -body {
    set waves [case_waves {reset}]
    dict set waves narrow [lreplace [dict get $waves narrow] 3 3 high]
    grid::pulse_width $waves narrow 0.9 10e-9 12e-9
} -returnCodes error -result {grid: narrow holds 'high', not a number}

test grid-reset-short {a signal with fewer samples than time fails} -body {
    set waves [case_waves {reset}]
    dict set waves narrow [lrange [dict get $waves narrow] 1 end]
    grid::pulse_width $waves narrow 0.9 10e-9 12e-9
} -returnCodes error -match glob -result {grid: the waves hold * samples of narrow against * of time}

test grid-reset-no-signal {a signal that the waves lack fails} -body {
    grid::pulse_width [case_waves {reset}] reset 0.9 10e-9 12e-9
} -returnCodes error -result {grid: the waves have no reset}

test grid-reset-window {a window that is no positive time fails} -body {
    grid::pulse_width [case_waves {reset}] narrow 0.9 10e-9 0
} -returnCodes error -result {grid: window '0' is not a positive time}

test grid-widest-orders {the wider of two unequal widths, in either order} -body {
    list [grid::widest {1.1e-9 1.7e-9}] [grid::widest {1.7e-9 1.1e-9}]
} -result {1.7e-9 1.7e-9}

test grid-widest-window {a setting without its pulse gives its window, which is the widest} -body {
    set waves [case_waves {reset}]
    grid::widest [list [grid::pulse_width $waves narrow 0.9 10e-9 12e-9] [grid::pulse_width $waves no_fall 0.9 10e-9 2.4e-6]]
} -result 2.4e-6

test grid-widest-garbled {a width that is no number fails} -body {
    grid::widest {1.1e-9 {}}
} -returnCodes error -result {grid: width '' is not a number}

test grid-widest-none {no width fails} -body {
    grid::widest {}
} -returnCodes error -result {grid: no width}

# RE-ARM BY RSTN
set rearm_limits [dict create vdd 1.8 from 10e-9 bound 20e-9 again 61e-9 dead_end 110.3e-9 latch 100e-6 \
    rest_current 1e-6 rest_span 1e-9]

test grid-rearm {OUT falls while RSTN is low, the pixel rests, and the next trigger avalanches and quenches} -body {
    set result [grid::rearm [case_waves {rearm}] $rearm_limits]
    list [dict get $result faults] [dict get $result failed] [format %.3f [expr {[dict get $result rearm] * 1e9}]] \
        [format %.3f [expr {([dict get $result rise] - [dict get $result fall]) * 1e9}]]
} -result {{} 0 -0.400 1.000}

test grid-rearm-within {OUT falling 19.95 ns after RSTN rises, and low at the bound, re-arms} -body {
    set result [grid::rearm [case_waves {rearm} within] $rearm_limits]
    list [dict get $result faults] [format %.3f [expr {[dict get $result rearm] * 1e9}]]
} -result {{} 19.950}

test grid-rearm-past {OUT falling 20.01 ns after RSTN rises fails} -body {
    dict get [grid::rearm [case_waves {rearm} past] $rearm_limits] faults
} -result {{OUT does not fall within 20.000 ns of RSTN rising} {the pixel is not at rest before the trigger after RSTN (OUT 1.080 V)}}

test grid-rearm-lifted {M3 lifting A again once RSTN rises fails, though OUT fell while RSTN was low} -body {
    set result [grid::rearm [case_waves {rearm} lifted] $rearm_limits]
    list [dict get $result faults] [dict get $result failed]
} -result {{{the pixel is not at rest before the trigger after RSTN (A 1.800 V, OUT 1.800 V)} {the trigger after RSTN did not avalanche (peak 0.0 uA)}} 1}

test grid-rearm-outside {a pulse after the dead time has ended fails} -body {
    dict get [grid::rearm [case_waves {rearm} outside] $rearm_limits] faults
} -result {{OUT is low as RSTN falls, so the pulse lies outside a dead time} {OUT does not fall within 20.000 ns of RSTN rising}}

test grid-rearm-short-dead {a dead time that ends within the bound cannot tell re-arming from its end, and fails} -body {
    dict get [grid::rearm [case_waves {rearm}] [dict replace $rearm_limits dead_end 50e-9]] faults
} -result {{the dead time ends 19.000 ns after RSTN rises, within the bound of 20.000 ns}}

test grid-rearm-silent {a next trigger that does not avalanche fails} -body {
    set result [grid::rearm [case_waves {rearm} silent] $rearm_limits]
    list [dict get $result faults] [dict get $result failed]
} -result {{{the trigger after RSTN did not avalanche (peak 0.0 uA)}} 1}

test grid-rearm-hanging {an avalanche that leaves A short of 90 % of VDD fails} -body {
    dict get [grid::rearm [case_waves {rearm} hanging] $rearm_limits] faults
} -result {{the avalanche after RSTN did not quench (A at most 0.650 V)}}

test grid-rearm-stuck {RESET high at the end fails} -body {
    dict get [grid::rearm [case_waves {rearm} stuck] $rearm_limits] faults
} -result {{the pixel is not at rest at the end (RESET 1.800 V)}}

test grid-rearm-no-pulse {no RSTN pulse after the trigger fails} -body {
    set result [grid::rearm [case_waves {rearm} no_pulse] $rearm_limits]
    list [dict get $result faults] [dict get $result rise]
} -result {{{RSTN has no low pulse after 10.000 ns}} {}}

test grid-rearm-early-end {a run that ends before the next trigger fails} -body {
    dict get [grid::rearm [case_waves {rearm}] [dict replace $rearm_limits again 500e-9]] faults
} -result {{the run ends at 461.000 ns, before the trigger after RSTN}}

test grid-rearm-garbled {a sample that is no number fails} -body {
    grid::rearm [case_waves {rearm} garbled] $rearm_limits
} -returnCodes error -result {grid: a holds 'high', not a number}

test grid-rearm-no-signal {waves without the avalanche current fail} -body {
    grid::rearm [dict remove [case_waves {rearm}] current] $rearm_limits
} -returnCodes error -result {grid: the waves have no current}

test grid-rearm-no-limit {limits without the bound fail} -body {
    grid::rearm [case_waves {rearm}] [dict remove $rearm_limits bound]
} -returnCodes error -result {grid: the re-arm limits have no bound}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing sweep.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# INTERPOLATION
# Between 1 uA at 800 ns and 4 uA at 200 ns, 400 ns lies halfway in log-log, at 2 uA.
set plain [dict create {tt 1e-6} {dead 800e-9} {tt 4e-6} {dead 200e-9}]

test sweep-interpolate {the current for a dead time between two points, by hand} -body {
    set sweep::currents {1e-6 4e-6}
    near [sweep::current_for $plain 400e-9] 2e-6 1e-9
} -result 1

test sweep-outside {a dead time that no current of the sweep brackets fails} -body {
    set sweep::currents {1e-6 4e-6}
    sweep::current_for $plain 100e-9
} -returnCodes error -match glob -result {*no current of the sweep gives 100.0 ns at tt}

test sweep-missing {a current of the sweep without a result fails} -body {
    set sweep::currents {1e-6 2e-6 4e-6}
    sweep::current_for $plain 400e-9
} -returnCodes error -match glob -result {*key "tt 2e-6" not known*}

# REFINEMENT
proc case_text {name} { spice::slurp [file join $::here cases $name] }

test sweep-bench-figures {the dead times of the settings bench's line at tt} -body {
    sweep::bench_figures [case_text settings_bench.txt] {dead_30_ns dead_40_ns dead_300_ns}
} -result {dead_30_ns 30.174 dead_40_ns 39.529 dead_300_ns 301.78}

test sweep-bench-garbled {a figure that is no number fails} -body {
    sweep::bench_figures [case_text settings_bench_garbled.txt] {dead_30_ns}
} -returnCodes error -result {sweep: the settings bench printed no number for dead_30_ns}

test sweep-bench-missing {a figure the bench did not print fails} -body {
    sweep::bench_figures [case_text settings_bench.txt] {dead_30_ns dead_50_ns}
} -returnCodes error -result {sweep: the settings bench printed no number for dead_50_ns}

test sweep-bench-no-line {output with no line at tt fails} -body {
    sweep::bench_figures [case_text settings_bench_other_corner.txt] {dead_30_ns}
} -returnCodes error -result {sweep: the settings bench printed no line at tt}

# Dead time inversely proportional to the current: 33 ns at 10 uA asks for 11 uA for 30 ns, and 27 ns for 9 uA.
test sweep-step-long {a dead time above its target raises the current, by hand} -body {
    near [sweep::step 10e-6 33e-9 30e-9 -1.0] 11e-6 1e-9
} -result 1

test sweep-step-short {a dead time below its target lowers the current, by hand} -body {
    near [sweep::step 10e-6 27e-9 30e-9 -1.0] 9e-6 1e-9
} -result 1

test sweep-step-none {a dead time of zero cannot be refined from} -body {
    sweep::step 10e-6 0 30e-9 -1.0
} -returnCodes error -match glob -result {sweep: no dead time to refine from*}

# Between 1 uA at 800 ns and 4 uA at 200 ns the slope is log(1/4) / log(4) = -1, in both orders of the points.
test sweep-slope {the slope in log-log between the two points that bracket a target} -body {
    set sweep::currents {1e-6 4e-6}
    near [sweep::slope $plain 400e-9] -1.0 1e-9
} -result 1

test sweep-slope-outside {a target that no two points bracket fails} -body {
    set sweep::currents {1e-6 4e-6}
    sweep::slope $plain 900e-9
} -returnCodes error -match glob -result {*no current of the sweep gives 900.0 ns at tt}

# NETLIST
proc project {layout extracted} {
    set root [file join $::root build tests projects [incr ::projects]]
    file delete -force $root
    foreach folder {signoff {cells aqr_pixel} {build sky130} {build extracted}} { file mkdir [file join $root {*}$folder] }
    spice::write [file join $root cells aqr_pixel sky130.spice] "* aqr_pixel\nXM1 A B C D sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"
    spice::write [file join $root signoff aqr_sky130.toml] [expr {$layout ? "\[\[cell\]\]\nlayout = \"build/sky130/aqr_pixel.gds\"\n" : ""}]
    spice::write [file join $root build sky130 aqr_pixel.gds] ""
    file mtime [file join $root build sky130 aqr_pixel.gds] 1000
    if {$extracted ne ""} {
        spice::write [file join $root build extracted aqr_pixel.spice] $extracted
        file mtime [file join $root build extracted aqr_pixel.spice] 2000
    }
    return $root
}
set projects 0
set drawn "* aqr_pixel, extracted by Magic\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n"

test sweep-netlist-schematic {a kit without a layout in its configuration is swept on its schematic} -body {
    file tail [sweep::netlist sky130 [project 0 ""]]
} -result sky130.spice

test sweep-netlist-extracted {a kit with a layout is swept on the extracted netlist} -body {
    file tail [sweep::netlist sky130 [project 1 $drawn]]
} -result aqr_pixel.spice

test sweep-netlist-missing {a drawn kit without an extracted netlist fails} -body {
    sweep::netlist sky130 [project 1 ""]
} -returnCodes error -match glob -result {sweep: no */build/extracted/aqr_pixel.spice; run make extract}

test sweep-netlist-stale {an extracted netlist older than the layout fails} -body {
    set stale [project 1 $drawn]
    file mtime [file join $stale build extracted aqr_pixel.spice] 500
    sweep::netlist sky130 $stale
} -returnCodes error -match glob -result {*is older than*}

test sweep-netlist-other-kit {an extracted netlist of nokit's devices fails} -body {
    sweep::netlist sky130 [project 1 "* aqr_pixel, extracted by Magic\nX0 a b c d nokit_nmos w=1 l=0.15\n"]
} -returnCodes error -match glob -result {*holds nokit_nmos, which the sky130 schematic does not use}

test sweep-netlist-garbled {a file that is no extracted pixel fails} -body {
    sweep::netlist sky130 [project 1 "garbled\n"]
} -returnCodes error -match glob -result {*is no extracted aqr_pixel}

# THE KITS' SETTINGS
# The bias currents of benches/KIT/settings.spice give their dead times at tt, on the extracted netlist where the
# pixel is drawn (within 1 %, and I_HOLD_MIN within 5 % of about 800 ns) and on the schematic elsewhere (5 %).
# SG13G2's settings still come from its schematic sweep, which sets I_HOLD_MIN for about 800 ns as on sky130.
set jobs {}
foreach kit {sky130 sg13g2} {
    set targets [dict create i_30 30e-9 i_40 40e-9 i_300 300e-9 i_hold_min 800e-9]
    dict set kit_targets $kit $targets
    set design [sizing::load $kit]
    set text [spice::slurp [file join $root benches $kit settings.spice]]
    set template [spice::slurp $sweep::deck]
    if {[catch {sweep::netlist $kit} pixel]} {
        dict set netlists $kit [list "" $pixel]
        continue
    }
    set extracted [string match *extracted* $pixel]
    dict set netlists $kit [list [expr {$extracted ? "the extracted netlist" : "the schematic"}] ""]
    dict for {name target} $targets {
        regexp -line "^\\.param $name=(\\S+)" $text - value
        set current [sizing::spice_number $value]
        dict set tolerances $kit $name [expr {$extracted && $name ne "i_hold_min" ? 0.01 : 0.05}]
        set body [string map [list \
            @HEADER@ [spice::header $kit [dict get $design corners tt]] \
            @MODEL@ [file join $root models spad_$kit.spice] \
            @SETTINGS@ [file join $root benches $kit settings.spice] \
            @PIXEL@ $pixel \
            @BIAS@ [format %.6g $current] @STOP@ [format %.6g [expr {10e-9 + 4 * $target}]]] $template]
        lappend jobs [list [list $kit $name] $kit [file join $root build tests settings $kit $name] sweep $body]
    }
}
set outcomes [spice::batch $jobs]

foreach kit {sky130 sg13g2} {
    lassign [dict get $netlists $kit] source problem
    dict for {name target} [dict get $kit_targets $kit] {
        set tolerance [expr {[dict exists $tolerances $kit $name] ? [dict get $tolerances $kit $name] : 0.01}]
        test settings-$kit-$name "$name of $kit gives [expr {$target * 1e9}] ns at tt within [expr {$tolerance * 100}] % on $source" -body {
            if {$problem ne ""} { error $problem }
            lassign [dict get $outcomes [list $kit $name]] status text
            if {$status ne "ok"} { error $text }
            set dead [expr {[spice::figure [spice::figures $text] dead_ns] * 1e-9}]
            if {[near $dead $target $tolerance]} { return ok }
            format "%.1f ns" [expr {$dead * 1e9}]
        } -result ok
    }
}

cleanupTests

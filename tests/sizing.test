package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing report.tcl]

set cases [file join $here cases]
set plain [sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_plain.tcl] -limits [file join $cases limits_tt.toml]]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# EQUATION (3)
# By hand: 76 fF ln 2 / (60 uA/V2 x 1.5/3.0 x (1.8 - 0 - 0.45) V) = 5.2679e-14 / 4.05e-5 = 1.30072 ns.
test equation3-hand {equation (3) against a hand-worked number} -body {
    near [sizing::equation3 76e-15 6e-5 1.5 3.0 1.8 0 0.45] 1.30072e-9 1e-5
} -result 1

test equation3-vhold {a higher VHOLD gives a longer dead time} -body {
    expr {[sizing::equation3 76e-15 6e-5 1.5 3.0 1.8 0.5 0.45] > [sizing::equation3 76e-15 6e-5 1.5 3.0 1.8 0 0.45]}
} -result 1

test equation3-off {equation (3) refuses M5 below threshold} -body {
    sizing::equation3 76e-15 6e-5 1.5 3.0 1.8 1.4 0.45
} -returnCodes error -match glob -result {*M5 is off*}

# REFINED MODEL
test refined-monotonic {the refined dead time falls as the bias current rises} -body {
    expr {[sizing::dead_bias $plain tt 1e-6] > [sizing::dead_bias $plain tt 1e-5]}
} -result 1

test refined-bias {the bias found for 300 ns gives 300 ns} -body {
    near [sizing::dead_bias $plain tt [sizing::bias_for $plain tt 300e-9]] 300e-9 1e-3
} -result 1

# Hand, at VHOLD = VSS with M6 ignored: beta 60 uA/V2 and 1.35 V of overdrive give 54.7 uA into M8 and the parasitics.
test refined-vss {the refined model at VHOLD = VSS is near charge over current} -body {
    set design $plain
    dict set design table values tt m6.ron 1
    set charge [expr {[sizing::dead_vhold $design tt 0] - [sizing::fixed_delay $design tt]}]
    set hand [expr {[lindex [sizing::dly_curve $design tt] 1] * 0.9 / (0.5 * 6e-5 * 1.35 ** 2)}]
    near $charge $hand 0.1
} -result 1

test refined-m6 {the drop across M6 lengthens the dead time} -body {
    set design $plain
    dict set design table values tt m6.ron 1
    set short [sizing::dead_vhold $design tt 0]
    dict set design table values tt m6.ron 20000
    expr {[sizing::dead_vhold $design tt 0] > $short}
} -result 1

# NODE A
test node-a-sum {node A is the sum of its parts} -body {
    set parts [sizing::node_a $plain tt]
    near [sizing::total $parts] [expr {[dict get $parts spad] + [dict get $parts m1] + [dict get $parts m3]
        + [dict get $parts m4] + [dict get $parts m11] + [dict get $parts inv1] + [dict get $parts m13] + [dict get $parts wiring]}] 1e-9
} -result 1

# CONDITIONS, A CASE ON EACH SIDE OF EACH LIMIT
test m4-width-at {M4 at ten times the narrowest contacted width passes} -body {
    set design $plain
    dict set design sizes devices m4 w 4.2
    dict get [sizing::m4_width $design] pass
} -result 1

test m4-width-past {M4 one grid step narrower fails} -body {
    set design $plain
    dict set design sizes devices m4 w 4.195
    dict get [sizing::m4_width $design] pass
} -result 0

# (1 mA + 1.0 V / 1 kohm) x R_on against a 0.5 V trip: R_on 250 ohm is the edge.
test photon-below {a reset photon just below the Inv1 trip passes} -body {
    set design $plain
    dict set design table values tt m4.ron 249.5
    dict get [sizing::reset_photon $design tt 1.0] pass
} -result 1

test photon-past {a reset photon just above the Inv1 trip fails} -body {
    set design $plain
    dict set design table values tt m4.ron 250.5
    dict get [sizing::reset_photon $design tt 1.0] pass
} -result 0

proc scaled_crowbar {design factor} {
    set points {}
    foreach {voltage current} [sizing::points $design tt inv3.supply] { lappend points $voltage [expr {$current * $factor}] }
    dict set design table curves tt inv3.supply $points
    dict set design table curves tt nand1.supply {0 0 1.8 0}
    sizing::crowbar $design tt
}

test crowbar-below {a crowbar just under 0.6 pJ passes} -body {
    set energy [dict get [scaled_crowbar $plain 1.0] value]
    set result [scaled_crowbar $plain [expr {0.99 * 0.6e-12 / $energy}]]
    list [dict get $result pass] [near [dict get $result value] 0.594e-12 1e-6]
} -result {1 1}

test crowbar-past {a crowbar just over 0.6 pJ fails} -body {
    set energy [dict get [scaled_crowbar $plain 1.0] value]
    dict get [scaled_crowbar $plain [expr {1.01 * 0.6e-12 / $energy}]] pass
} -result 0

test crowbar-peak-order {the Nand1 estimate takes the greatest current in either order} -body {
    set design $plain
    dict set design table curves tt nand1.supply {0 0 0.6 2e-5 1.2 4e-5 1.8 0}
    set first [dict get [sizing::crowbar $design tt] gate]
    dict set design table curves tt nand1.supply {0 0 0.6 4e-5 1.2 2e-5 1.8 0}
    set second [dict get [sizing::crowbar $design tt] gate]
    list [near $first $second 1e-9] [expr {$first > 0}]
} -result {1 1}

# TABLES
test devices-missing {a missing device table fails} -body {
    sizing::load sky130 -devices [file join $cases no_such_table.tcl] -limits [file join $cases limits_tt.toml]
} -returnCodes error -match glob -result {*no table*}

test devices-garbled {a value that is not a number fails with its line} -body {
    sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_garbled.tcl] -limits [file join $cases limits_tt.toml]
} -returnCodes error -match glob -result {*devices_garbled.tcl line 3: value tt m5.mu_cox is not a number*}

test devices-unknown-word {a line of an unknown word fails} -body {
    sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_unknown_word.tcl] -limits [file join $cases limits_tt.toml]
} -returnCodes error -match glob -result {*line 2: invalid command name "setting"*}

test devices-stale {a device table made for another M5 fails} -body {
    sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_stale.tcl] -limits [file join $cases limits_tt.toml]
} -returnCodes error -match glob -result {*made for m5 l 2.0, the size table has 3.0*}

test devices-corner {a device table without a corner of the limits fails} -body {
    sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_plain.tcl]
} -returnCodes error -match glob -result {*no corner slow_cold*}

test devices-value-missing {a figure that the table lacks fails by name} -body {
    sizing::get $plain tt m5.no_such_figure
} -returnCodes error -result {sizing: the device table has no m5.no_such_figure at tt}

test sizes-missing-device {a size table without M5 fails} -body {
    sizing::sizes sky130 [file join $cases sizes_no_m5.tcl]
} -returnCodes error -match glob -result {*has no device m5*}

test design-own-kit {a design keeps its own kit's rules when another kit is loaded after it} -body {
    set first [sizing::total [sizing::node_a $plain tt]]
    vanq::kit sg13g2
    near [sizing::total [sizing::node_a $plain tt]] $first 1e-12
} -result 1

# THE KITS' OWN TABLES
foreach kit {sky130 sg13g2} {
    test sizing-current-$kit {the device table of $kit is current with its size table} -body {
        dict get [sizing::load $kit] kit
    } -result $kit

    test sizing-document-$kit {doc/sizing.md holds the report of $kit as it is now} -body {
        set text [spice::slurp [file join $root doc sizing.md]]
        expr {[report::replace $text $kit [report::section $kit]] eq $text}
    } -result 1

    test sizing-conditions-$kit {the three conditions hold on $kit} -body {
        set design [sizing::load $kit]
        list [dict get [sizing::m4_width $design] pass] [dict get [sizing::reset_photon $design slow_cold 1.0] pass] \
            [dict get [sizing::crowbar $design tt] pass]
    } -result {1 1 1}
}

cleanupTests

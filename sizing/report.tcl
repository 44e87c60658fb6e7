#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval report {
    variable targets {i_30 30e-9 i_40 40e-9 i_300 300e-9 i_hold_min 600e-9}
    variable settings {0.9 1.0}
}

proc report::pass {result} { expr {[dict get $result pass] ? "met" : "not met"} }

proc report::section {kit} {
    variable targets
    variable settings
    set design [sizing::load $kit]
    set command "tclsh sizing/report.tcl $kit"
    set corners [dict keys [dict get $design corners]]
    set out {}

    # SIZES
    set rows {}
    dict for {name size} [dict get $design sizes devices] {
        lappend rows [list $name [dict get $size type] [dict get $size w] [dict get $size l] [dict get $size fingers]]
    }
    lappend out "Sizes of [dict get {sky130 sky130 sg13g2 SG13G2} $kit] (um), from cells/aqr_pixel/sizes_$kit.tcl, with $kit's VHOLD replica of [dict get $design sizes replica] copies of M5:" ""
    lappend out [sizing::table {Device Type W L Fingers} $rows] ""

    # NODE A
    set rows {}
    set parts [sizing::node_a $design tt]
    dict for {name value} $parts { lappend rows [list $name [sizing::fixed 1 [expr {$value * 1e15}]]] }
    lappend rows [list total [sizing::fixed 1 [expr {[sizing::total $parts] * 1e15}]]]
    lappend out "Node A capacitance at tt (fF), from `$command`:" "" [sizing::table {Part fF} $rows] ""

    # BIAS CURRENTS
    set bias [dict create]
    set rows {}
    dict for {name target} $targets {
        set current [sizing::bias_for $design tt $target]
        dict set bias $name $current
        set vdd [dict get $design corners tt vdd]
        set vhold [expr {$vdd - [sizing::replica_drop $design tt $current]}]
        lappend rows [list [string toupper $name] [sizing::fixed 0 [expr {$target * 1e9}]] [sizing::fixed 3 [expr {$current * 1e6}]] [sizing::fixed 3 $vhold]]
    }
    lappend out "Bias currents into the replica at tt by the refined model, from `$command`:" ""
    lappend out [sizing::table {Setting {Dead time, ns} {I_HOLD, uA} {VHOLD, V}} $rows] ""

    # CORNERS
    set rows {}
    foreach corner $corners {
        set row [list $corner [sizing::fixed 1 [expr {[sizing::total [sizing::node_a $design $corner]] * 1e15}]]]
        foreach ve $settings { lappend row [sizing::fixed 0 [expr {[sizing::quench_time $design $corner $ve] * 1e12}]] }
        lappend row [sizing::fixed 0 [expr {[sizing::recharge_time $design $corner] * 1e12}]]
        lappend row [sizing::fixed 2 [expr {[sizing::dead_vhold $design $corner 0] * 1e9}]]
        lappend row [sizing::fixed 1 [expr {[sizing::dead_bias $design $corner [dict get $bias i_30]] * 1e9}]]
        lappend row [sizing::fixed 0 [expr {[sizing::dead_bias $design $corner [dict get $bias i_hold_min]] * 1e9}]]
        lappend rows $row
    }
    lappend out "Hand figures at every corner, with the tt bias currents, from `$command`:" ""
    lappend out [sizing::table {Corner {C_A, fF} {Quench at Ve 0.9, ps} {Quench at Ve 1.0, ps} {Recharge, ps} {Dead time at VSS, ns} {Dead time at I_30, ns} {Dead time at I_HOLD_MIN, ns}} $rows] ""

    # DEAD TIME AGAINST VHOLD
    set rows {}
    set vdd [dict get $design corners tt vdd]
    set last [expr {$vdd - [sizing::replica_drop $design tt [dict get $bias i_hold_min]]}]
    set m5 [sizing::part $design m5]
    set threshold [sizing::get $design tt m5.vth]
    for {set index 0} {$index <= 8} {incr index} {
        set vhold [expr {$last * $index / 8.0}]
        set overdrive [expr {$vdd - $vhold - $threshold}]
        set equation [expr {$overdrive > 0 ? [sizing::fixed 2 [expr {[sizing::equation3 [sizing::get $design tt m8.capacitance_half] \
            [sizing::get $design tt m5.mu_cox] [dict get $m5 w] [dict get $m5 l] $vdd $vhold $threshold] * 1e9}]] : "off"}]
        set refined [expr {$overdrive > 0.1 ? [sizing::fixed 2 [expr {[sizing::dead_vhold $design tt $vhold] * 1e9}]] : "weak inversion"}]
        lappend rows [list [sizing::fixed 3 $vhold] [sizing::fixed 3 $overdrive] $equation $refined]
    }
    lappend out "Dead time against VHOLD at tt, equation (3) as published and the refined model (strong inversion only), from `$command`:" ""
    lappend out [sizing::table {{VHOLD, V} {Overdrive of M5, V} {Equation (3), ns} {Refined, ns}} $rows] ""

    # DEAD TIME AGAINST BIAS CURRENT
    set rows {}
    foreach current {1e-6 2e-6 5e-6 1e-5 2e-5 5e-5 1e-4} {
        set equation "below threshold"
        if {![catch {sizing::equation3_bias $design tt $current} time]} { set equation [sizing::fixed 2 [expr {$time * 1e9}]] }
        lappend rows [list [sizing::fixed 1 [expr {$current * 1e6}]] [sizing::fixed 3 [expr {$vdd - [sizing::replica_drop $design tt $current]}]] \
            $equation [sizing::fixed 2 [expr {[sizing::dead_bias $design tt $current] * 1e9}]]]
    }
    lappend out "Dead time against the bias current at tt, from `$command`:" ""
    lappend out [sizing::table {{I_HOLD, uA} {VHOLD, V} {Equation (3), ns} {Refined, ns}} $rows] ""

    # CONDITIONS
    set width [sizing::m4_width $design]
    set photon [sizing::reset_photon $design slow_cold 1.0]
    set crowbar [sizing::crowbar $design tt]
    set rows [list \
        [list "M4 width, um" [dict get $width value] "at least [sizing::fixed 2 [dict get $width limit]]" [pass $width]] \
        [list "(I_M3 + Ve / R_S) R_on(M4) at slow_cold, Ve 1.0, V" [sizing::fixed 3 [dict get $photon value]] "below the Inv1 trip, [sizing::fixed 3 [dict get $photon limit]]" [pass $photon]] \
        [list "Inv3 and Nand1 crowbar at tt, 300 ns, pJ" [sizing::fixed 3 [expr {[dict get $crowbar value] * 1e12}]] "at most [sizing::fixed 1 [expr {[dict get $crowbar limit] * 1e12}]]" [pass $crowbar]]]
    lappend out "Conditions, from `$command`:" ""
    lappend out [sizing::table {Condition Value Limit Result} $rows]
    join $out \n
}

proc report::replace {text kit section} {
    sizing::block $text sizing report.tcl $kit $section
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set write [expr {"--write" in $argv}]
    set kits [lsearch -all -inline -not $argv --write]
    if {![llength $kits]} { set kits {sky130 sg13g2} }
    set file [file join $sizing::root doc sizing.md]
    foreach kit $kits {
        set section [report::section $kit]
        if {$write} {
            set text [report::replace [spice::slurp $file] $kit $section]
            spice::write $file $text
        } else {
            puts $section\n
        }
    }
}

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root vanq]
package require vanq

set cases [file join $here cases]

# HELPERS

# A kit table from tests/cases, selected as the kit nokit.
proc case_kit {file} {
    set vanq::table [vanq::read_table nokit [file join $::cases $file]]
    set vanq::kit nokit
    vanq::clear
}

# Every shape drawn, with its Magic type in place of the table key.
proc painted {} {
    lmap shape $vanq::shapes { list [vanq::layer [lindex $shape 0]] {*}[lrange $shape 1 end] }
}

proc channel_types {} {
    lsort -unique [lmap shape [painted] {
        if {[lindex $shape 0] ni {nmos nfetlvt}} { continue }
        lindex $shape 0
    }]
}

# Empty when the two boxes agree to 1e-6 um, else both.
proc mismatch {hand drawn} {
    if {[llength $hand] != [llength $drawn]} { return [list hand $hand drawn $drawn] }
    foreach a $hand b $drawn {
        if {abs($a - $b) > 1e-6} { return [list hand $hand drawn $drawn] }
    }
    return {}
}

# Just under each kit's contacted width by one grid step, and the width.
set limits {sky130 {0.415 0.42} sg13g2 {0.295 0.30}}

# THRESHOLD OPTION
foreach kit {sky130 sg13g2} {
    foreach primitive {device pair} {
        test threshold-unknown-$primitive-$kit {-threshold high} -setup {vanq::kit $kit} -body {
            vanq::$primitive probe -type n -threshold high -w 1.0 -l 0.5
        } -returnCodes error -result "vanq: $primitive on $kit: -threshold must be standard or low, not 'high'"

        test threshold-p-$primitive-$kit {a p device has no low threshold in the kit table} -setup {vanq::kit $kit} -body {
            vanq::$primitive probe -type p -threshold low -w 1.0 -l 0.5
        } -returnCodes error -result "vanq: $primitive on $kit: -threshold low needs device pmos_lvt, which the table of $kit lacks"

        test threshold-standard-$primitive-$kit {-threshold standard draws what no option draws} -setup {vanq::kit $kit} -body {
            set plain [vanq::$primitive probe -type n -w 1.0 -l 0.5]
            set plain_shapes $vanq::shapes
            vanq::clear
            set standard [vanq::$primitive probe -type n -threshold standard -w 1.0 -l 0.5]
            list [expr {$plain eq $standard}] [expr {$plain_shapes eq $vanq::shapes}]
        } -result {1 1}
    }

    lassign [dict get $limits $kit] below width
    test threshold-width-below-$kit "-threshold low at $below um, just under the contacted width" -setup {vanq::kit $kit} -body {
        vanq::device probe -type n -threshold low -w $below -l 0.15
    } -returnCodes error -match glob -result "vanq: width w $below um is below $kit's device.contacted_width*"

    test threshold-width-at-$kit "-threshold low at $width um" -setup {vanq::kit $kit} -body {
        lsort [dict keys [dict get [vanq::device probe -type n -threshold low -w $width -l 0.15] terminals]]
    } -result {D G S}
}

test threshold-moscap {a MOS capacitor takes no threshold} -setup {vanq::kit sky130} -body {
    vanq::moscap probe -type n -threshold low -w 1.0 -l 1.0
} -returnCodes error -match glob -result "vanq: moscap on sky130: unknown option -threshold*"

# KIT TABLES WITHOUT THE ENTRIES
foreach {file entry} {
    lvt_no_device.tcl {device nmos_lvt}
    lvt_no_layer.tcl {layer nmos_lvt}
    lvt_no_rules.tcl {rule lvt.gate_space_along_diff}
} {
    test threshold-table-[file rootname $file] "a kit table with no $entry" -setup {case_kit $file} -body {
        vanq::device probe -type n -threshold low -w 1.0 -l 0.15
    } -cleanup {vanq::kit sky130} -returnCodes error -result "vanq: device on nokit: -threshold low needs $entry, which the table of nokit lacks"
}

# LAYER AND MODEL
foreach {kit types model} {
    sky130 nfetlvt sky130_fd_pr__nfet_01v8_lvt
    sg13g2 nmos sg13_lv_nmos
} {
    foreach primitive {device pair} {
        test threshold-layer-$primitive-$kit "every gate, dummies too, is drawn on $types" -setup {vanq::kit $kit} -body {
            set drawn [vanq::$primitive probe -type n -threshold low -w 1.0 -l 0.15 -fingers 2 -dummies 1]
            list [channel_types] [dict get $drawn model] [vanq::model n low]
        } -result [list $types $model $model]
    }
}

test threshold-sg13g2-same {on sg13g2 a low threshold draws what the standard one draws} -setup {vanq::kit sg13g2} -body {
    set standard [vanq::pair probe -type n -w 1.0 -l 0.15 -fingers 4]
    set standard_shapes [painted]
    vanq::clear
    set low [vanq::pair probe -type n -threshold low -w 1.0 -l 0.15 -fingers 4]
    list [expr {$standard eq $low}] [expr {$standard_shapes eq [painted]}]
} -result {1 1}

# KEEPOUT BY HAND
# One finger of 1.0/0.15 at the origin. The diffusion runs 0.265 past the gate on both sides, the larger of poly.7
# (0.25) and licon.11 + licon.1 + licon.5a (0.055 + 0.17 + 0.04), so it spans 0 to 0.68 and the gate 0.265 to 0.415.
#   gate grown by lvtn.3b + lvtn.4b (0.415) along x and lvtn.3a + lvtn.4b (0.36) across: -0.15 -0.36 0.83 1.36
#   diffusion grown by difftap.3 (0.27): -0.27 -0.27 0.95 1.27
test keepout-sky130 {an LVT device's keepout against the hand figure} -setup {vanq::kit sky130} -body {
    mismatch {-0.27 -0.36 0.95 1.36} [dict get [vanq::device probe -type n -threshold low -w 1.0 -l 0.15] keepout]
} -result {}

foreach {kit threshold} {sky130 standard sg13g2 standard sg13g2 low} {
    test keepout-bbox-$kit-$threshold {a device with no implant keeps out its bounding box} -setup {vanq::kit $kit} -body {
        set drawn [vanq::device probe -type n -threshold $threshold -w 1.0 -l 0.15]
        expr {[dict get $drawn keepout] eq [dict get $drawn bbox]}
    } -result 1
}

# KEEPOUT IN MAGIC
# An LVT device and a bare standard NMOS beside it, with its nearest gate or diffusion on an edge of the keepout
# and one grid step inside it, checked by Magic's full rules. Below the device the probe's gate continues the
# device's own gate line, so the two gates face each other across the keepout's lower edge. The probe has no tap,
# so the latch-up rule (LU.2) is left out of the findings. Magic spells difftap.3 as diff/tap.3.
set probes {below_at {below 0} below_inside {below 0.005} left_at {left 0} left_inside {left 0.005}}

proc probe_script {folder} {
    set script [file join $folder probe.tcl]
    set channel [open $script w]
    puts $channel [string map [list @ROOT@ $::root @PROBES@ [list $::probes]] {
crashbackups stop
drc off
if {[catch {
    lappend auto_path [file join {@ROOT@} vanq]
    package require vanq
    vanq::kit sky130
    set overhang [vanq::rule diff.gate_overhang]
    set endcap [vanq::rule poly.endcap]
    dict for {name probe} @PROBES@ {
        lassign $probe side step
        cellname create $name
        load $name
        vanq::clear
        set device [vanq::device device -type n -threshold low -w 1.0 -l 0.15]
        lassign [dict get $device keepout] k0 k1 - -
        lassign [dict get $device diffusion] d0 - d1 -
        lassign [lsearch -inline -index 0 $vanq::shapes nmos_lvt] - x0 - x1 -
        if {$side eq "below"} {
            set top [expr {$k1 + $step}]
            vanq::rect ndiff $d0 [expr {$top - 1.0}] $d1 $top
            vanq::rect poly $x0 [expr {$top - 1.0 - $endcap}] $x1 0
            vanq::rect nmos $x0 [expr {$top - 1.0}] $x1 $top
        } else {
            set right [expr {$k0 + $step}]
            set gate [expr {$right - $overhang}]
            vanq::rect ndiff [expr {$gate - 0.15 - $overhang}] 0 $right 1.0
            vanq::rect poly [expr {$gate - 0.15}] [expr {-$endcap}] $gate [expr {1.0 + $endcap}]
            vanq::rect nmos [expr {$gate - 0.15}] 0 $gate 1.0
        }
        select top cell
        drc euclidean on
        drc style drc(full)
        box grow center 10um
        drc check
        drc catchup
        set rules {}
        foreach {why boxes} [drc listall why] {
            if {![regexp {\(([^()]+)\)\s*$} $why - rule]} { set rule $why }
            if {$rule ne "LU.2"} { lappend rules $rule }
        }
        puts "PROBE $name [lsort -unique $rules]"
    }
} problem]} {
    puts "PROBE FAILED: $problem"
}
quit -noprompt
}]
    close $channel
    return $script
}

test keepout-magic {a standard gate or diffusion is clean on the keepout's edge and refused one step inside} -body {
    set folder [file join $root build tests threshold]
    file mkdir $folder
    set script [probe_script $folder]
    catch {exec magic -dnull -noconsole -rcfile [vanq::magicrc] $script < /dev/null 2>@1} log
    set found [dict create]
    foreach line [split $log \n] {
        if {[regexp {^PROBE FAILED: (.*)$} $line - problem]} { error "the probe failed in Magic: $problem" }
        if {[regexp {^PROBE (\S+) ?(.*)$} $line - name rules]} { dict set found $name $rules }
    }
    if {[dict size $found] != [dict size $probes]} { error "Magic reported [dict size $found] of [dict size $probes] probes:\n$log" }
    set found
} -setup {vanq::kit sky130} -result {below_at {} below_inside lvtn.3a left_at {} left_inside diff/tap.3}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
lappend auto_path [file join $root vanq]
package require vanq

set cases [file join $here cases]
set runs [file join $root build tests ring]
file delete -force $runs
file mkdir $runs

set python python3
if {[info exists env(PYTHON_EXE)] && $env(PYTHON_EXE) ne ""} { set python $env(PYTHON_EXE) }
set checker [file join $root tools ring_check.py]

# HELPERS

# Exit code and output, stdout and stderr together, of one run of the check.
proc check {args} {
    global python checker
    set code [catch {exec $python $checker {*}$args 2>@1} output options]
    if {$code} {
        regsub {\n?child process exited abnormally$} $output {} output
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "error: $output"}]
    }
    list $code $output
}

proc check_case {kit name} {
    global runs
    check $kit [file join $runs $kit $name.gds]
}

# A length as the check prints it, in um to the nm.
proc um {value} {
    regsub {\.?0+$} [format %.3f $value] {} text
    return $text
}

proc box {x0 y0 x1 y1} {
    join [lmap value [list $x0 $y0 $x1 $y1] { um $value }]
}

proc um2 {value} {
    regsub {\.?0+$} [format %.6f $value] {} text
    return $text
}

# HAND FIGURE
# A ring worked out by hand, its outer box x0 y0 x1 y1 and width in um. Each side of the hole lies one width in from
# the outer box, so the hole runs from -2.83 -1.08 to 7.33 5.58 um and its area is 10.16 x 6.66 = 67.6656 um2.
set hand {-3.25 -1.5 7.75 6.0 0.42}
lassign $hand x0 y0 x1 y1 width
set hand_hole [box [expr {$x0 + $width}] [expr {$y0 + $width}] [expr {$x1 - $width}] [expr {$y1 - $width}]]
set hand_area [um2 [expr {($x1 - $x0 - 2 * $width) * ($y1 - $y0 - 2 * $width)}]]

# DRAWN CASES
# One small generator draws every case of a kit with the kit's GDS layers. Its ring runs from 0 0 to 10 8 um, 0.5 um
# wide, with two NMOS inside.
set closed "ring closed in ring_case: hole [box 0.5 0.5 9.5 7.5] um, area [expr {9 * 7}] um2"
set no_loop "ring check failed in ring_case: no closed loop of p tap strapped in metal 1"

foreach kit {sky130 sg13g2} {
    vanq::kit $kit
    set pitch [expr {[vanq::rule contact.size] + [vanq::rule contact.space]}]
    set drawing [catch {exec $python [file join $cases ring_layouts.py] $kit [file join $runs $kit] {*}$hand 2>@1} problem]

    test ring-draw-$kit {the generator draws the cases} -body {
        expr {$drawing ? $problem : ""}
    } -result {}

    test ring-closed-$kit {a closed ring around two devices passes} -body {
        check_case $kit closed
    } -result [list 0 $closed]

    test ring-gap-$kit {a gap one contact pitch wide in the top side fails and is named} -body {
        check_case $kit gap
    } -result [list 1 "open: the p tap loop is open at [box 4.5 7.5 [expr {4.5 + $pitch}] 8] um (no tap)\n$no_loop"]

    test ring-corner-$kit {a loop whose left side stops short of the top side fails} -body {
        check_case $kit corner
    } -result [list 1 "open: the p tap loop is open at [box 0 [expr {7.5 - $pitch}] 0.5 7.5] um (no tap)\n$no_loop"]

    test ring-metal-open-$kit {a closed tap whose metal 1 is cut fails} -body {
        check_case $kit metal_open
    } -result [list 1 "open: the metal 1 over the ring is open at [box 9.55 4 9.95 [expr {4 + $pitch}]] um\nring check failed in ring_case: the metal 1 over the ring at 0 0 10 8 um is not a closed loop"]

    test ring-device-outside-$kit {a device outside the ring fails} -body {
        check_case $kit device_outside
    } -match glob -result [list 1 "outside: device (poly over diffusion) at 12.4 2 12.6 3 um\n*ring check failed in ring_case: 4 shapes outside the hole 0.5 0.5 9.5 7.5 um"]

    test ring-nwell-crossing-$kit {an n-well across the ring opens the loop} -body {
        check_case $kit nwell_crossing
    } -result [list 1 "open: the p tap loop is open at 9.5 3 10 5 um (tap in n-well)\n$no_loop"]

    test ring-nwell-inside-$kit {an n-well in the hole passes} -body {
        check_case $kit nwell_inside
    } -result [list 0 $closed]

    test ring-ntap-$kit {a ring of n tap fails} -body {
        check_case $kit ntap
    } -result [list 1 "not a p ring: the tap loop at 0 0 10 8 um lacks the p implant\n$no_loop"]

    test ring-in-nwell-$kit {a p-implant ring inside an n-well is an n tap and fails} -body {
        check_case $kit ring_in_nwell
    } -result [list 1 "not a p ring: the tap loop at 0 0 10 8 um lies in n-well\n$no_loop"]

    test ring-two-$kit {a second ring around the first fails} -body {
        check_case $kit two_rings
    } -result [list 1 "ring: a p tap loop at 0 0 10 8 um\nring: a p tap loop at -2 -2 12 10 um\nring check failed in ring_case: 2 loops of p tap strapped in metal 1, one is wanted"]

    test ring-none-$kit {devices with no ring fail} -body {
        check_case $kit no_ring
    } -result [list 1 $no_loop]

    test ring-bare-$kit {a p tap loop with no metal 1 over it fails} -body {
        check_case $kit bare
    } -result [list 1 "not strapped: the p tap loop at 0 0 10 8 um has no metal 1 over it\n$no_loop"]

    test ring-crossbar-$kit {a ring cut in two by a bar of tap has two holes and fails} -body {
        check_case $kit crossbar
    } -result [list 1 "hole: the ring has a hole at 0.5 0.5 4.5 7.5 um\nhole: the ring has a hole at 5 0.5 9.5 7.5 um\nring check failed in ring_case: the ring at 0 0 10 8 um has 2 holes, one is wanted"]

    test ring-joined-wire-$kit {a metal 1 wire joining the ring from inside passes} -body {
        check_case $kit joined_wire
    } -result [list 0 $closed]

    test ring-wire-across-$kit {a metal 1 wire across the ring fails at its part outside} -body {
        check_case $kit wire_across
    } -match glob -result [list 1 "outside: m1 (*) at 2.3 -1 2.6 0 um\nring check failed in ring_case: 1 shape outside the hole 0.5 0.5 9.5 7.5 um"]

    test ring-m2-across-$kit {a metal 2 wire across the ring fails at its part outside} -body {
        check_case $kit m2_across
    } -match glob -result [list 1 "outside: m2 (*) at 2.3 -1 2.6 0 um\nring check failed in ring_case: 1 shape outside the hole 0.5 0.5 9.5 7.5 um"]

    test ring-grid-step-$kit {poly one grid step past the hole fails} -body {
        check_case $kit grid_step
    } -match glob -result [list 1 "*outside: poly (*) at [box 4 [expr {0.5 - [vanq::rule grid]}] 4.2 0.5] um\nring check failed in ring_case: * outside the hole 0.5 0.5 9.5 7.5 um"]

    test ring-hole-edge-$kit {poly that ends on the edge of the hole passes} -body {
        check_case $kit hole_edge
    } -result [list 0 $closed]

    test ring-labels-$kit {label boxes and texts outside the ring are left out} -body {
        check_case $kit labels
    } -result [list 0 $closed]

    test ring-nested-$kit {a ring and devices placed from cells of their own pass} -body {
        check_case $kit nested
    } -result [list 0 "ring closed in ring_case: hole 1.5 1.5 10.5 8.5 um, area [expr {9 * 7}] um2"]

    test ring-nested-outside-$kit {a device placed outside from a cell of its own fails} -body {
        check_case $kit nested_outside
    } -match glob -result [list 1 "outside: device (poly over diffusion) at 13 3.4 14 3.6 um\n*"]

    test ring-hand-$kit {the hole and area of a ring drawn at given coordinates} -body {
        check_case $kit hand
    } -result [list 0 "ring closed in ring_case: hole $hand_hole um, area $hand_area um2"]
}

# CELLS FROM MAGIC
# The showcase cells as the library draws them. Every one but prim_rail has a p ring around the rest.
foreach kit {sky130 sg13g2} {
    set folder [file join $runs magic $kit]
    foreach cell {prim_pair_n prim_pair_p prim_device_min prim_starved prim_moscap_n prim_moscap_p prim_rail} {
        set built [catch {exec [info nameofexecutable] [file join $root tools build.tcl] $kit $cell $folder 2>@1} problem]
        set gds [file join $folder $cell.gds]
        if {$cell eq "prim_rail"} {
            test ring-magic-$cell-$kit {prim_rail has no ring and fails} -body {
                if {$built} { error $problem }
                check $kit $gds --top $cell
            } -result [list 1 "ring check failed in prim_rail: no closed loop of p tap strapped in metal 1"]
        } else {
            test ring-magic-$cell-$kit "$cell holds everything inside its ring" -body {
                if {$built} { error $problem }
                check $kit $gds --top $cell
            } -match regexp -result "^0 \\{ring closed in $cell: hole \[-0-9. \]+ um, area \[0-9.\]+ um2\\}$"
        }
    }
}

# A CHECK THAT CAN'T RUN
set pair [file join $runs magic sky130 prim_pair_n.gds]

test ring-missing-file {a GDS file that is not there} -body {
    check sky130 [file join $runs nothing.gds]
} -result [list 2 "ring_check: no GDS file [file join $runs nothing.gds]"]

set garbled [file join $runs garbled.gds]
test ring-garbled-file {a file that is not GDS} -setup {
    set channel [open $garbled w]
    puts $channel "gds tap 65 44"
    close $channel
} -body {
    check sky130 $garbled
} -match glob -result [list 2 "ring_check: can't read $garbled as GDS: *"]

test ring-nokit {an unknown kit names the kits there are} -body {
    check nokit $pair
} -result {2 {ring_check: unknown kit 'nokit'; the kits are sg13g2, sky130}}

test ring-no-cell {a top cell that is not in the file} -body {
    check sky130 $pair --top nocell
} -result [list 2 "ring_check: $pair has no cell nocell"]

test ring-no-klayout {a Python without the klayout module} -body {
    set code [catch {exec $python -S $checker sky130 $pair 2>@1} output]
    list $code [string match "ring_check: the klayout Python module is missing*" $output]
} -result {1 1}

test ring-no-kit-argument {no kit given} -body {
    lindex [check] 0
} -result 2

# KIT GDS LINES
# The check reads the gds lines of a kit table on its own. The same tables hold the Tcl reader in tests/kits.test.
proc gds_lines {name {folder ""}} {
    global python root cases
    if {$folder eq ""} { set folder $cases }
    exec $python -c [string map [list @TOOLS@ [file join $root tools] @NAME@ $name @FOLDER@ $folder] {
import sys
sys.path.insert(0, "@TOOLS@")
import ring_check
try:
    print(sorted(ring_check.kit_layers("@NAME@", "@FOLDER@").items()))
except ring_check.Problem as problem:
    print(problem)
}]
}

test ring-gds-good {a good table} -body {
    gds_lines gds_good
} -result {[('diff', (1, 0)), ('m1', (8, 0)), ('m1_label', (8, 25)), ('nwell', (31, 0)), ('pimplant', (14, 0)), ('poly', (5, 0)), ('tap', (1, 0))]}

test ring-gds-twice {a layer given twice} -body {
    gds_lines gds_twice
} -result {tests/cases/gds_twice.tcl line 8: GDS layer tap is given twice}

test ring-gds-not-whole {a purpose that is not a whole number} -body {
    gds_lines gds_not_whole
} -result {tests/cases/gds_not_whole.tcl line 7: a gds line takes a name and two whole numbers, not 'gds tap 65 4.4'}

test ring-gds-too-few {a line with no purpose} -body {
    gds_lines gds_too_few
} -result {tests/cases/gds_too_few.tcl line 6: a gds line takes a name and two whole numbers, not 'gds diff 65'}

test ring-gds-bad-name {a name that is not a name} -body {
    gds_lines gds_bad_name
} -result {tests/cases/gds_bad_name.tcl line 6: a gds line takes a name and two whole numbers, not 'gds Tap-1 65 44'}

test ring-gds-missing {a table with no gds lines} -body {
    gds_lines minimal
} -result {tests/cases/minimal.tcl has no gds line for diff, tap, poly, nwell, pimplant, m1}

foreach kit {sky130 sg13g2} {
    test ring-gds-kit-$kit {the kit table holds the layers the check needs, the same for the Tcl reader} -body {
        vanq::kit $kit
        set tcl [dict get $vanq::table gds]
        set lines [gds_lines $kit [file join $root kits]]
        set missing {}
        foreach name {diff tap poly nwell pimplant m1} {
            lassign [dict get $tcl $name] layer purpose
            if {[string first "('$name', ($layer, $purpose))" $lines] < 0} { lappend missing $name }
        }
        set missing
    } -result {}
}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] vanq]
package require vanq

# Width and length of the channel drawn by the last device, to 0.1 nm.
proc channel {} {
    lassign [lsearch -inline -index 0 $vanq::shapes nmos] - x0 y0 x1 y1
    list [format %.4f [expr {$y1 - $y0}]] [format %.4f [expr {$x1 - $x0}]]
}

# SMALLEST DEVICE
# The values just below are one grid step (0.005 um) under the rule.
foreach {kit width below_width width_source length below_length length_source} {
    sky130 0.42 0.415 difftap.2 0.15 0.145 poly.1a
    sg13g2 0.30 0.295 Cnt.a     0.13 0.125 Gat.a
} {
    test width-below-$kit {w under device.contacted_width} -setup {vanq::kit $kit} -body {
        vanq::device device -type n -w $below_width -l 0.5
    } -returnCodes error -match glob -result "*below $kit's device.contacted_width*$width_source*"

    test width-at-$kit {w at device.contacted_width} -setup {vanq::kit $kit} -body {
        vanq::device device -type n -w $width -l 0.5
        lindex [channel] 0
    } -result [format %.4f $width]

    test length-below-$kit {l under poly.width} -setup {vanq::kit $kit} -body {
        vanq::device device -type n -w 1.0 -l $below_length
    } -returnCodes error -match glob -result "*below $kit's poly.width*$length_source*"

    test length-at-$kit {l at poly.width} -setup {vanq::kit $kit} -body {
        vanq::device device -type n -w 1.0 -l $length
        lindex [channel] 1
    } -result [format %.4f $length]
}

# OPTIONS
test fingers-zero {no fingers} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.5 -fingers 0
} -returnCodes error -match glob -result {*-fingers must be a whole number of 1 or more*}

test fingers-one {one finger} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.5 -fingers 1
    llength [lsearch -all -index 0 $vanq::shapes nmos]
} -result 1

test fingers-fraction {a finger count that is not whole} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.5 -fingers 1.5
} -returnCodes error -match glob -result {*-fingers must be a whole number*}

test pair-fingers-odd {a pair needs an even finger count} -setup {vanq::kit sky130} -body {
    vanq::pair pair -type n -w 1.0 -l 0.5 -fingers 3
} -returnCodes error -match glob -result {*pair -fingers must be even*}

test dummies-negative {dummies -1} -setup {vanq::kit sky130} -body {
    vanq::pair pair -type n -w 1.0 -l 0.5 -dummies -1
} -returnCodes error -match glob -result {*-dummies must be a whole number of 0 or more*}

test dummies-none {dummies 0 leaves the centre dummy} -setup {vanq::kit sky130} -body {
    vanq::pair pair -type n -w 1.0 -l 0.5 -dummies 0
    llength [lsearch -all -index 0 $vanq::shapes nmos]
} -result 5

test width-not-a-number {w that is not a number} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w wide -l 0.5
} -returnCodes error -result {vanq: width w must be a number, not 'wide'}

test width-nan {w given as NaN} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w NaN -l 0.5
} -returnCodes error -match glob -result {vanq: width w must be a number*}

test length-off-grid {l off the 0.005 um grid} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.152
} -returnCodes error -match glob -result {*grid*}

test option-unknown {an option the primitive does not take} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -width 1.0 -l 0.5
} -returnCodes error -match glob -result {vanq: device on sky130: unknown option -width; the options are -type, -w, -l,*}

test option-missing {no -type} -setup {vanq::kit sky130} -body {
    vanq::device device -w 1.0 -l 0.5
} -returnCodes error -result {vanq: device on sky130: -type is required}

test type-unknown {-type x} -setup {vanq::kit sky130} -body {
    vanq::pair pair -type x -w 1.0 -l 0.5
} -returnCodes error -result {vanq: -type must be n or p, not 'x'}

# RINGS
test ring-type-unknown {-type x} -setup {vanq::kit sky130} -body {
    vanq::ring ring -type x -enclose {0 0 1 1}
} -returnCodes error -result {vanq: -type must be n or p, not 'x'}

test ring-enclose-three {-enclose with three numbers} -setup {vanq::kit sky130} -body {
    vanq::ring ring -type p -enclose {0 0 1}
} -returnCodes error -result {vanq: -enclose takes a box of four numbers, x0 y0 x1 y1, not '0 0 1'}

test ring-enclose-not-numbers {-enclose with four words that are not numbers} -setup {vanq::kit sky130} -body {
    vanq::ring ring -type p -enclose {a b c d}
} -returnCodes error -match glob -result {vanq: -enclose*}

test ring-nothing-enclosed {neither -enclose nor -around} -setup {vanq::kit sky130} -body {
    vanq::ring ring -type p
} -returnCodes error -result {vanq: -enclose takes a box of four numbers, x0 y0 x1 y1, not ''}

test ring-both {both -enclose and -around} -setup {vanq::kit sky130} -body {
    set device [vanq::device device -type n -w 1.0 -l 0.5]
    vanq::ring ring -type p -enclose {0 0 1 1} -around $device
} -returnCodes error -result {vanq: give -enclose or -around, not both}

test ring-n-around-well {an n ring around an n-well names the enclosed ring} -setup {vanq::kit sky130} -body {
    set well [vanq::ring well -type n -enclose {0 0 1 1}]
    vanq::ring outer -type n -around $well
} -returnCodes error -result {vanq: the n ring outer can't enclose the n-well of well}

# WIRES AND VIAS
test wire-diagonal {a segment that is not straight} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0 1 0 2 1}
} -returnCodes error -result {vanq: wire segment 1 0 to 2 1 is not straight}

test wire-one-point {a wire of one point} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0}
} -returnCodes error -match glob -result {vanq: a wire needs two points or more*}

test wire-odd-coordinates {a wire with a lone x} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0 1}
} -returnCodes error -match glob -result {vanq: a wire needs two points or more*}

test via-direction-unknown {a via direction other than vertical or horizontal} -setup {vanq::kit sky130} -body {
    vanq::via 0 0 -direction diagonal
} -returnCodes error -match glob -result {*-direction*}

cleanupTests

# COORDINATES OFF THE GRID
test origin-off-grid {an -origin half a grid step off} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.5 -origin {0.0025 0}
} -returnCodes error -match glob -result {*origin 0.0025 um is off sky130's grid*}

test origin-on-grid {an -origin one grid step over} -setup {vanq::kit sky130} -body {
    lindex [dict get [vanq::device device -type n -w 1.0 -l 0.5 -origin {0.005 0}] diffusion] 0
} -result 0.0050

test wire-point-off-grid {a wire point half a grid step off} -setup {vanq::kit sg13g2} -body {
    vanq::wire m1 {0 0 1.0025 0}
} -returnCodes error -match glob -result {*wire point 1.0025 um is off sg13g2's grid*}

test via-off-grid {a via centre half a grid step off} -setup {vanq::kit sg13g2} -body {
    vanq::via 1 1.0025
} -returnCodes error -match glob -result {*via centre 1.0025 um is off*}

test ring-enclose-off-grid {an -enclose corner half a grid step off} -setup {vanq::kit sky130} -body {
    vanq::ring ring -type p -enclose {0 0 1.0025 1}
} -returnCodes error -match glob -result {*-enclose box 1.0025 um is off*}

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] vanq]
package require vanq

# HELPERS

proc boxes {layer} {
    lmap shape [lsearch -all -inline -index 0 $vanq::shapes $layer] { lrange $shape 1 end }
}

proc overlaps {a b} {
    lassign $a a0 b0 c0 d0
    lassign $b a1 b1 c1 d1
    expr {$a0 < $c1 && $a1 < $c0 && $b0 < $d1 && $b1 < $d0}
}

proc covers {outside inside} {
    lassign $outside a b c d
    lassign $inside x0 y0 x1 y1
    expr {$a <= $x0 + 1e-9 && $b <= $y0 + 1e-9 && $c >= $x1 - 1e-9 && $d >= $y1 - 1e-9}
}

proc near {a b} { expr {abs($a - $b) < 1e-6} }

# The pixel's M5, M6 and M7, sky130 then sg13g2.
set pixel {
    sky130 {{4.5 3.0} {0.42 0.15} {0.42 1.0}}
    sg13g2 {{1.5 2.0} {0.30 0.13} {0.30 1.0}}
}

# Just under each kit's rule by one grid step, the rule, and the kit's name for it.
set limits {
    sky130 {0.42 0.415 difftap.2 0.15 0.145 poly.1a}
    sg13g2 {0.30 0.295 Cnt.a 0.13 0.125 Gat.a}
}

foreach kit {sky130 sg13g2} {
    lassign [dict get $pixel $kit] m5 m6 m7
    lassign [dict get $limits $kit] width below_width width_source length below_length length_source

    # STARVED INVERTER LIMITS
    foreach key {starve_p up down} {
        set sizes [dict create starve_p $m5 up $m6 down $m7]
        dict set sizes $key [list $below_width 0.5]
        test starved-width-below-$key-$kit "starved -$key just under the contacted width" -setup {vanq::kit $kit} -body {
            vanq::starved stack -starve p {*}[concat {*}[lmap {name value} $sizes { list -$name $value }]]
        } -returnCodes error -match glob -result "*-$key width $below_width um is below $kit's device.contacted_width*$width_source*"

        dict set sizes $key [list 1.0 $below_length]
        test starved-length-below-$key-$kit "starved -$key just under the poly width" -setup {vanq::kit $kit} -body {
            vanq::starved stack -starve p {*}[concat {*}[lmap {name value} $sizes { list -$name $value }]]
        } -returnCodes error -match glob -result "*-$key length $below_length um is below $kit's poly.width*$length_source*"
    }

    test starved-at-limits-$kit {every device at the kit's least width and length} -setup {vanq::kit $kit} -body {
        set least [list $width $length]
        set stack [vanq::starved stack -starve both -starve_p $least -up $least -down $least -starve_n $least]
        lsort [dict keys [dict get $stack terminals]]
    } -result {IN OUT VDD VN VP VSS}

    test starved-fingers-zero-$kit {a finger count of 0} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p [list {*}$m5 0] -up $m6 -down $m7
    } -returnCodes error -match glob -result {*-starve_p fingers must be a whole number of 1 or more, not '0'}

    test starved-fingers-unequal-$kit {a stack whose two devices differ in finger count} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p [list {*}$m5 2] -up [list {*}$m6 1] -down $m7
    } -returnCodes error -match glob -result {*-starve_p and -up share their diffusion finger by finger, so they take one finger count, not 1 and 2}

    # STARVED INVERTER ARGUMENTS
    test starved-missing-down-$kit {no -down} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p $m5 -up $m6
    } -returnCodes error -result "vanq: starved on $kit: -down is required"

    test starved-missing-starve-n-$kit {-starve both without -starve_n} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve both -starve_p $m5 -up $m6 -down $m7
    } -returnCodes error -result "vanq: starved on $kit: -starve_n is required with -starve both"

    test starved-unused-starve-n-$kit {-starve_n given to a PMOS-starved stack} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve p -starve_p $m5 -up $m6 -down $m7 -starve_n $m7
    } -returnCodes error -result "vanq: starved on $kit: -starve_n is not used with -starve p"

    test starved-garbled-size-$kit {a size with one value} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p $m5 -up {0.42} -down $m7
    } -returnCodes error -result {vanq: starved -up takes w l and an optional finger count, not '0.42'}

    test starved-garbled-number-$kit {a width that is not a number} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p $m5 -up {wide 0.15} -down $m7
    } -returnCodes error -result {vanq: -up width must be a number, not 'wide'}

    test starved-garbled-starve-$kit {-starve x} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve x -up $m6 -down $m7
    } -returnCodes error -result {vanq: starved -starve must be p, n or both, not 'x'}

    test starved-unknown-option-$kit {an option starved does not take} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p $m5 -up $m6 -down $m7 -fingers 2
    } -returnCodes error -match glob -result "vanq: starved on $kit: unknown option -fingers; the options are*"

    # STARVED INVERTER GEOMETRY
    # The inner node has diffusion and no contact, and steps from M5's width to M6's.
    test starved-inner-node-$kit {no contact between the two PMOS gates} -setup {vanq::kit $kit} -body {
        set stack [vanq::starved stack -starve_p $m5 -up $m6 -down $m7]
        lassign [dict get $stack rows p gate_centres] starve up
        set between [list [expr {$starve + [lindex $m5 1] / 2.0}] -100 [expr {$up - [lindex $m6 1] / 2.0}] 100]
        set touching {}
        foreach layer {pdiff_contact ndiff_contact} {
            foreach box [boxes $layer] { if {[overlaps $box $between]} { lappend touching $box } }
        }
        set diffusion [lmap box [boxes pdiff] { if {![overlaps $box $between]} continue; set box }]
        list $touching [expr {[llength $diffusion] > 0}]
    } -result {{} 1}

    set overhang [vanq::kit $kit; vanq::rule diff.gate_overhang]
    set step [expr {$overhang + [vanq::rule poly.diff_space]}]
    set gap [expr {ceil($step / 0.01 - 1e-6) * 0.01}]
    test starved-step-gap-$kit "the stepped inner node is the overhang and the poly to diffusion space, $gap um" -setup {vanq::kit $kit} -body {
        set stack [vanq::starved stack -starve_p $m5 -up $m6 -down $m7]
        lassign [dict get $stack rows p gate_centres] starve up
        format %.4f [expr {($up - [lindex $m6 1] / 2.0) - ($starve + [lindex $m5 1] / 2.0)}]
    } -result [format %.4f $gap]

    test starved-channels-$kit {each channel at its own width and length} -setup {vanq::kit $kit} -body {
        vanq::starved stack -starve_p $m5 -up $m6 -down $m7
        set sizes {}
        foreach layer {pmos nmos} {
            foreach box [lsort -real -index 0 [boxes $layer]] {
                lassign $box x0 y0 x1 y1
                lappend sizes [format %.2f [expr {$y1 - $y0}]] [format %.2f [expr {$x1 - $x0}]]
            }
        }
        set sizes
    } -result [lmap value [concat $m5 $m6 $m7] { format %.2f $value }]

    test starved-well-$kit {the well holds the PMOS row and keeps the NMOS diffusion clear} -setup {vanq::kit $kit} -body {
        set stack [vanq::starved stack -starve_p $m5 -up $m6 -down $m7]
        set well [dict get $stack well]
        set enclosure [vanq::rule nwell.pdiff_enclosure]
        set held [covers $well [vanq::grown [dict get $stack rows p diffusion] $enclosure $enclosure]]
        set space [vanq::rule nwell.ndiff_space]
        set clear [expr {![overlaps [vanq::grown $well $space $space] [dict get $stack rows n diffusion]]}]
        list $held $clear
    } -result {1 1}

    test starved-fingers-mirrored-$kit {two fingers per stack share the output between the two inverter gates} -setup {vanq::kit $kit} -body {
        set stack [vanq::starved stack -starve both -starve_p [list {*}$m5 2] -up [list {*}$m6 2] \
            -down [list {*}$m7 2] -starve_n [list {*}$m7 2]]
        list [dict get $stack rows p gates] [dict get $stack rows n gates]
    } -result {{VP IN IN VP} {VN IN IN VN}}

    # MOS CAPACITOR
    test moscap-width-below-$kit {w just under the contacted width} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type p -w $below_width -l 1.0
    } -returnCodes error -match glob -result "*below $kit's device.contacted_width*$width_source*"

    test moscap-length-below-$kit {l just under the poly width} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type n -w 1.0 -l $below_length
    } -returnCodes error -match glob -result "*below $kit's poly.width*$length_source*"

    test moscap-at-limits-$kit {a capacitor at the least width and length} -setup {vanq::kit $kit} -body {
        lsort [dict keys [dict get [vanq::moscap capacitor -type p -w $width -l $length] terminals]]
    } -result {G SD}

    test moscap-missing-length-$kit {no -l} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type n -w 1.0
    } -returnCodes error -result "vanq: moscap on $kit: -l is required"

    test moscap-garbled-width-$kit {a width that is not a number} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type n -w 1,0 -l 1.0
    } -returnCodes error -result {vanq: width w must be a number, not '1,0'}

    test moscap-type-unknown-$kit {-type x} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type x -w 1.0 -l 1.0
    } -returnCodes error -result {vanq: -type must be n or p, not 'x'}

    test moscap-dummies-$kit {a capacitor takes no dummies} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type n -w 1.0 -l 1.0 -dummies 1
    } -returnCodes error -match glob -result "vanq: moscap on $kit: unknown option -dummies*"

    foreach type {n p} {
        test moscap-plates-$type-$kit {source and drain tracks joined at both ends, the gate apart} -setup {vanq::kit $kit} -body {
            set capacitor [vanq::moscap capacitor -type $type -w 1.0 -l 1.0 -fingers 3]
            set gate [dict get $capacitor terminals G]
            set plate [dict get $capacitor terminals SD]
            set bars [lmap box [boxes m2] {
                lassign $box x0 y0 x1 y1
                if {$y1 - $y0 <= $x1 - $x0} continue
                set box
            }]
            set joined [llength [lmap bar $bars { if {![overlaps $bar $plate]} continue; set bar }]]
            set shorted [llength [lmap bar $bars { if {![overlaps $bar $gate]} continue; set bar }]]
            list $joined $shorted
        } -result {2 0}
    }

    test moscap-tap-$kit {a PMOS capacitor's well holds its diffusion and its n tap} -setup {vanq::kit $kit} -body {
        set capacitor [vanq::moscap capacitor -type p -w 1.0 -l 1.0 -fingers 2]
        set well [dict get $capacitor well]
        list [covers $well [lindex [boxes pdiff] 0]] [covers $well [lindex [boxes ntap] 0]] [llength [boxes ntap]]
    } -result {1 1 1}

    test moscap-n-no-tap-$kit {an NMOS capacitor draws no tap and no well} -setup {vanq::kit $kit} -body {
        vanq::moscap capacitor -type n -w 1.0 -l 1.0
        list [llength [boxes ptap]] [llength [boxes ntap]] [llength [boxes nwell]]
    } -result {0 0 0}
}

# RAILS
# Least width is a contact and its tap enclosure on both sides, least length the larger of a contact with its end
# enclosures and metal 1 area over width, and with a strap a via with its metal 1 end enclosures.
foreach {kit width below_width length below_length strapped below_strapped} {
    sky130 0.25 0.245 0.595 0.59 0.595 0.59
    sg13g2 0.30 0.295 0.565 0.56 0.565 0.56
} {
    test rail-width-below-$kit {rail width just under a contact and its enclosures} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p -length 2.0 -width $below_width
    } -returnCodes error -match glob -result "vanq: rail width $below_width um is below $kit's contact.size plus twice contact.tap_enclosure*"

    test rail-width-at-$kit {rail at its least width} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p -length 2.0 -width $width
        lassign [lindex [boxes ptap] 0] - y0 - y1
        format %.3f [expr {$y1 - $y0}]
    } -result [format %.3f $width]

    test rail-length-below-$kit {rail length just under its least} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type n -length $below_length
    } -returnCodes error -match glob -result "vanq: rail length $below_length um is below $kit's least of $length um*m1.area*"

    test rail-length-at-$kit {rail at its least length} -setup {vanq::kit $kit} -body {
        lassign [dict get [vanq::rail rail -type n -length $length] terminals rail] x0 - x1 -
        format %.3f [expr {$x1 - $x0}]
    } -result [format %.3f $length]

    test rail-strapped-below-$kit {a strapped rail just under its least length} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type n -length $below_strapped -strap 1
    } -returnCodes error -match glob -result "vanq: rail length $below_strapped um is below*"

    test rail-missing-length-$kit {no -length} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p
    } -returnCodes error -result "vanq: rail on $kit: -length is required"

    test rail-garbled-length-$kit {a length that is not a number} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p -length 2.0um
    } -returnCodes error -result {vanq: rail length must be a number, not '2.0um'}

    test rail-garbled-strap-$kit {-strap yes} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p -length 2.0 -strap yes
    } -returnCodes error -result {vanq: rail -strap must be 0 or 1, not 'yes'}

    test rail-odd-options-$kit {an option without its value} -setup {vanq::kit $kit} -body {
        vanq::rail rail -type p -length
    } -returnCodes error -match glob -result "vanq: rail on $kit: options come as -name value pairs*"

    test rail-both-sides-$kit {-above and -below together} -setup {vanq::kit $kit} -body {
        set device [vanq::device device -type n -w 1.0 -l 0.5]
        vanq::rail rail -type p -length 2.0 -above $device -below $device
    } -returnCodes error -result {vanq: give -above or -below, not both}
}

# The vias of a strap sit at the via pitch, as many as the length holds inside the end enclosures.
foreach {kit count} {sky130 15 sg13g2 12} {
    test rail-strap-vias-$kit "a 5 um strapped rail holds $count vias" -setup {vanq::kit $kit} -body {
        vanq::rail rail -type n -length 5.0 -strap 1
        set pitch [expr {[vanq::rule via1.size] + [vanq::rule via1.space]}]
        set vias [lsort -real -index 0 [boxes via1]]
        set steps [lsort -unique [lmap a [lrange $vias 0 end-1] b [lrange $vias 1 end] {
            format %.4f [expr {[lindex $b 0] - [lindex $a 0]}]
        }]]
        list [llength $vias] [expr {$steps eq [format %.4f $pitch]}]
    } -result [list $count 1]
}

foreach kit {sky130 sg13g2} {
    test rail-n-against-device-$kit {an n rail above an NMOS keeps its well clear of the diffusion} -setup {vanq::kit $kit} -body {
        set device [vanq::device device -type n -w 1.0 -l 0.5]
        set rail [vanq::rail rail -type n -length 3.0 -above $device]
        set space [vanq::rule nwell.ndiff_space]
        lassign [dict get $rail well] - bottom - -
        lassign [dict get $device diffusion] - - - top
        expr {$bottom - $top >= $space - 1e-9}
    } -result 1

    test rail-n-well-width-$kit {an n rail's well is at least the well width} -setup {vanq::kit $kit} -body {
        lassign [dict get [vanq::rail rail -type n -length 3.0] well] - y0 - y1
        expr {$y1 - $y0 >= [vanq::rule nwell.width] - 1e-9}
    } -result 1

    test rail-p-against-well-$kit {a p rail below a well keeps the tap space from it} -setup {vanq::kit $kit} -body {
        set well {0 2 3 4}
        set rail [vanq::rail rail -type p -length 3.0 -below [dict create bbox {0 2 3 4} well $well]]
        lassign [lindex [boxes ptap] 0] - - - top
        expr {2 - $top >= [vanq::rule nwell.ptap_space] - 1e-9}
    } -result 1
}

# MIRRORED DEVICES AND TRACK PLANS
proc track_width {} { vanq::most [vanq::rule m2.width] [vanq::rule via1.size] }

foreach kit {sky130 sg13g2} {
    test device-flip-mirrored-$kit {a flipped device is the plain one mirrored about its origin's line} -setup {vanq::kit $kit} -body {
        set plain [vanq::device device -type p -w 1.0 -l 0.5 -fingers 2 -origin {0 0}]
        vanq::clear
        set flipped [vanq::device device -type p -w 1.0 -l 0.5 -fingers 2 -origin {0 3} -flip 1]
        set mirrored [lmap shape [lsort $vanq::shapes] { lindex $shape 0 }]
        set expected {}
        foreach key {diffusion bbox} {
            lassign [dict get $plain $key] x0 y0 x1 y1
            lappend expected [expr {[dict get $flipped $key] eq [vanq::mirrored [list $x0 [expr {$y0 + 3}] $x1 [expr {$y1 + 3}]] 3]}]
        }
        dict for {net box} [dict get $plain terminals] {
            lassign $box x0 y0 x1 y1
            lappend expected [expr {[dict get $flipped terminals $net] eq [vanq::mirrored [list $x0 [expr {$y0 + 3}] $x1 [expr {$y1 + 3}]] 3]}]
        }
        lassign [dict get $flipped terminals G] - gate_bottom - -
        lassign [dict get $flipped diffusion] - diffusion_bottom - diffusion_top
        list $expected [expr {$gate_bottom < $diffusion_bottom}] [expr {$diffusion_top == 3}]
    } -result {{1 1 1 1 1} 1 1}

    test device-flip-shapes-$kit {every shape of a flipped device is the plain one's, mirrored} -setup {vanq::kit $kit} -body {
        vanq::device device -type n -w 0.5 -l 0.2 -origin {0 1}
        set plain [lmap shape $vanq::shapes { lassign $shape key x0 y0 x1 y1; list $key {*}[vanq::mirrored [list $x0 $y0 $x1 $y1] 1] }]
        vanq::clear
        vanq::device device -type n -w 0.5 -l 0.2 -origin {0 1} -flip 1
        expr {[lsort $plain] eq [lsort $vanq::shapes]}
    } -result 1

    test device-height-$kit {-height puts the gate tracks of a narrow and a wide device at one height} -setup {vanq::kit $kit} -body {
        set narrow [vanq::device narrow -type n -w 0.5 -l 0.2 -height 2.0]
        set wide [vanq::device wide -type n -w 2.0 -l 0.2 -origin {5 0}]
        set plain [vanq::device plain -type n -w 0.5 -l 0.2 -origin {10 0}]
        list [expr {[lindex [dict get $narrow terminals G] 1] == [lindex [dict get $wide terminals G] 1]}]             [expr {[lindex [dict get $plain terminals G] 1] < [lindex [dict get $narrow terminals G] 1]}]
    } -result {1 1}

    test device-height-below-width-$kit {a -height under the width changes nothing} -setup {vanq::kit $kit} -body {
        set low [vanq::device low -type n -w 2.0 -l 0.2 -height 0.5]
        set plain [vanq::device plain -type n -w 2.0 -l 0.2]
        expr {[dict get $low terminals] eq [dict get $plain terminals]}
    } -result 1

    test device-places-$kit {-region_tracks puts D nearest the row and S one place further} -setup {vanq::kit $kit} -body {
        set planned [vanq::device planned -type n -w 1.0 -l 0.2 -region_tracks {S 1 D 0}]
        set plain [vanq::device plain -type n -w 1.0 -l 0.2]
        list [expr {[dict get $planned terminals D] eq [dict get $plain terminals S]}] \
            [expr {[dict get $planned terminals S] eq [dict get $plain terminals D]}]
    } -result {1 1}

    test device-places-gap-$kit {a gate track at place 2 lies two track pitches above place 0} -setup {vanq::kit $kit} -body {
        set far [vanq::device far -type n -w 1.0 -l 0.2 -gate_tracks {G 2}]
        set near [vanq::device near -type n -w 1.0 -l 0.2]
        set pitch [expr {[track_width] + [vanq::rule m2.space]}]
        expr {abs([lindex [dict get $far terminals G] 1] - [lindex [dict get $near terminals G] 1] - 2 * $pitch) < 1e-6}
    } -result 1
}


test device-places-missing {a plan without a place for D} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -region_tracks {S 0}
} -returnCodes error -result {vanq: the net D has no place in -region_tracks {S 0}}

test device-places-shared {two nets of one device at one place} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -region_tracks {S 0 D 0}
} -returnCodes error -result {vanq: -region_tracks puts two nets of one row at place 0}

test device-places-garbled {a place that is not a whole number} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -gate_tracks {G x}
} -returnCodes error -result {vanq: -gate_tracks gives G the place 'x', not a whole number of 0 or more}

test device-places-negative {a place of -1} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -gate_tracks {G -1}
} -returnCodes error -result {vanq: -gate_tracks gives G the place '-1', not a whole number of 0 or more}

test device-height-garbled {a -height that is not a number} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -height tall
} -returnCodes error -result {vanq: device -height must be a number of um or volts, not 'tall'}

test device-height-negative {a -height of -1} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -height -1
} -returnCodes error -result {vanq: device -height must be a number of um or volts, not '-1'}

test device-places-unknown-terminal {a gate plan that names the drain} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -gate_tracks {G 0 D 1}
} -returnCodes error -result {vanq: device -gate_tracks names D, which is not one of G}

test device-places-odd {a region plan with a lone terminal} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -region_tracks {S 0 D}
} -returnCodes error -result {vanq: device -region_tracks takes terminal and place pairs, not 'S 0 D'}

test flipped-labels {a label drawn inside flipped is mirrored with the shapes} -setup {vanq::kit sky130} -body {
    vanq::flipped 1 { vanq::label NET m1 {0 0 1 0.5} }
    lrange [lindex $vanq::labels end] 2 end
} -result {0.0000 1.5000 1.0000 2.0000}

test device-flip-garbled {-flip 2} -setup {vanq::kit sky130} -body {
    vanq::device device -type n -w 1.0 -l 0.2 -flip 2
} -returnCodes error -result {vanq: device -flip must be 0 or 1, not '2'}

test flipped-error {an error inside flipped reaches the caller and leaves nothing drawn} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0 1 0}
    set before $vanq::shapes
    list [catch { vanq::flipped 1 { vanq::device device -type n -w 0.1 -l 0.5 } }] [expr {$vanq::shapes eq $before}]
} -result {1 1}

test measure-flipped-leaves-nothing {measuring a flipped device draws nothing, and its region tracks lie above the origin} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0 1 0}
    set before $vanq::shapes
    set box [vanq::measure { vanq::device device -type p -w 1.0 -l 0.2 -flip 1 -origin {0 2} }]
    list [expr {$vanq::shapes eq $before}] [expr {[lindex $box 3] > 2.0}]
} -result {1 1}

# LANES AND MEASURING
test lane-side-unknown {a lane above a box} -setup {vanq::kit sky130} -body {
    vanq::lane {0 0 1 1} above 0
} -returnCodes error -result {vanq: a lane lies left or right of a box, not 'above'}

test lane-index-negative {lane -1} -setup {vanq::kit sky130} -body {
    vanq::lane {0 0 1 1} right -1
} -returnCodes error -result {vanq: a lane index is a whole number of 0 or more, not '-1'}

test lane-order {lanes step outwards on both sides} -setup {vanq::kit sg13g2} -body {
    set right [lmap index {0 1} { vanq::lane {0 0 1 1} right $index }]
    set left [lmap index {0 1} { vanq::lane {0 0 1 1} left $index }]
    list [expr {1 < [lindex $right 0] && [lindex $right 0] < [lindex $right 1]}] \
        [expr {0 > [lindex $left 0] && [lindex $left 0] > [lindex $left 1]}]
} -result {1 1}

test jog-layer-unknown {a jog onto metal 3} -setup {vanq::kit sky130} -body {
    vanq::jog {0 0 1 0.2} {0 2 1 2.2} 2 m3
} -returnCodes error -result {vanq: a jog ends on m1 or m2, not 'm3'}

test measure-leaves-nothing {measure gives the box and draws nothing} -setup {vanq::kit sky130} -body {
    vanq::wire m1 {0 0 1 0}
    set before [llength $vanq::shapes]
    set box [vanq::measure { vanq::device device -type n -w 1.0 -l 0.5 }]
    list [expr {[llength $vanq::shapes] == $before}] [llength $box]
} -result {1 4}

test measure-error {an error inside measure reaches the caller and draws nothing} -setup {vanq::kit sky130} -body {
    set before [llength $vanq::shapes]
    list [catch { vanq::measure { vanq::device device -type n -w 0.1 -l 0.5 } }] [expr {[llength $vanq::shapes] == $before}]
} -result {1 1}

cleanupTests

# COLUMNS
foreach kit {sky130 sg13g2} {
    test columns-device-$kit {a device gives the x of each contact column by its region net} -setup {vanq::kit $kit} -body {
        set device [vanq::device m4 -type n -w 1.0 -l 0.5 -fingers 2]
        set cuts [lsort -real [lmap box [boxes ndiff_contact] { expr {([lindex $box 0] + [lindex $box 2]) / 2.0} }]]
        set columns [dict get $device columns]
        set same [expr {[llength $cuts] == 3}]
        foreach x [lsort -real [concat {*}[dict values $columns]]] cut $cuts { set same [expr {$same && [near $x $cut]}] }
        list [lsort [dict keys $columns]] $same [near [lindex [dict get $columns D] 0] [lindex $cuts 1]]
    } -result {{D S} 1 1}

    test columns-open-$kit {the inner node of a stack has no column} -setup {vanq::kit $kit} -body {
        lassign [dict get $pixel $kit] m5 m6 m7
        set stack [vanq::starved stack -starve p -starve_p $m5 -up $m6 -down $m7]
        lsort [dict keys [dict get $stack rows p columns]]
    } -result {OUT VDD}
}

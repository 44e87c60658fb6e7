package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing loads.tcl]

set cases [file join $here cases]
set plain [sizing::load sky130 -sizes [file join $cases sizes_plain.tcl] -devices [file join $cases devices_plain.tcl] -limits [file join $cases limits_tt.toml]]
proc case_text {name} { spice::slurp [file join $::cases $name] }

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# SCHEMATIC
test loads-devices {drain, gate and source of each device, Nand1's pair on one size line} -body {
    loads::devices [case_text loads_pixel.spice]
} -result {{m3 VA SENSE VDD} {inv1_n SENSE VA VSS} {nand1_p RESET DLYB VDD}}

test loads-devices-none {a schematic without devices fails} -body {
    loads::devices "* nothing here\n"
} -returnCodes error -result {loads: the schematic holds no devices}

# BUILD LOG
test loads-lengths {the wire lines of a build log} -body {
    loads::lengths [case_text loads_build.txt]
} -result {SENSE {m1 10.00 m2 5.00} VA {m1 2.00 m2 0.00}}

test loads-lengths-garbled {a wire line that cannot be read fails} -body {
    loads::lengths [case_text loads_build_garbled.txt]
} -returnCodes error -match glob -result {loads: unread wire line*}

test loads-lengths-none {a build log without wire lines fails} -body {
    loads::lengths "area cell 536.0 um2\n"
} -returnCodes error -result {loads: the build log has no wire lines}

# BY HAND
# SENSE of the case: the gate of M3 (8.5 fF/um2 x 0.45 um2 + 2 x 0.25 fF/um x 3 um = 5.325 fF), the drain of the
# 3 um Inv1 NMOS (1 fF/um2 x 3 um x L + 0.1 fF/um x 2 (3 um + L) + 0.25 fF/um x 3 um) and the wire
# (10 um x 87.8 aF/um + 5 um x 80 aF/um = 1.278 fF).
test loads-hand {SENSE of a small pixel by hand} -body {
    set length [sizing::diffusion_length $plain]
    set drain [expr {1e-15 * 3 * $length + 1e-16 * 2 * (3 + $length) + 2.5e-16 * 3}]
    set parts [loads::hand $plain [loads::devices [case_text loads_pixel.spice]] SENSE [loads::lengths [case_text loads_build.txt]]]
    list [near [dict get $parts gates] 5.325e-15 1e-9] [near [dict get $parts diffusion] $drain 1e-9] \
        [near [dict get $parts wire] 1.278e-15 1e-9] [dict get $parts spad]
} -result {1 1 1 0.0}

test loads-hand-no-wire {a net that the build log does not name fails} -body {
    loads::hand $plain [loads::devices [case_text loads_pixel.spice]] RESET [loads::lengths [case_text loads_build.txt]]
} -returnCodes error -result {loads: the build log gives no wire for RESET}

# EXTRACTED CAPACITORS
test loads-capacitors {each capacitor counts on both of its nets, whichever comes first} -body {
    set sums [loads::capacitors "Cw0 sense__label4xt0 VSS 2f\nCw1 VSS__label9xt1 sense__label4xn3 1f\nCw2 sense sense__x 5f\n"]
    list [format %.3g [dict get $sums SENSE]] [format %.3g [dict get $sums VSS]]
} -result {8e-15 3e-15}

# COMPARISON
# 35 % of the simulated value either way.
test loads-within-high {hand 34 % above the simulation passes, 36 % fails} -body {
    list [loads::within 13.4e-15 10e-15] [loads::within 13.6e-15 10e-15]
} -result {1 0}

test loads-within-low {hand 34 % below the simulation passes, 36 % fails} -body {
    list [loads::within 6.6e-15 10e-15] [loads::within 6.4e-15 10e-15]
} -result {1 0}

test loads-within-zero {a capacitance of zero fails} -body {
    loads::within 1e-15 0
} -returnCodes error -match glob -result {loads: a capacitance of zero or less*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] vanq]
package require vanq

set cases [file join $here cases]

# CHOOSING A KIT
# Runs first, before any test has chosen a kit.
test kit-none {a rule with no kit chosen names the kits} -body {
    vanq::rule grid
} -returnCodes error -match regexp -result {no kit is selected.*(sky130.*sg13g2|sg13g2.*sky130)}

test kit-unknown {an unknown kit names the kits there are} -body {
    vanq::kit nokit
} -returnCodes error -match regexp -result {unknown kit 'nokit'.*(sky130.*sg13g2|sg13g2.*sky130)}

test kit-clears {choosing a kit again clears the shapes} -body {
    vanq::kit sky130
    vanq::wire m1 {0 0 1 0}
    vanq::kit sky130
    llength $vanq::shapes
} -result 0

# RULES
foreach kit {sky130 sg13g2} {
    test rule-missing-$kit {a missing rule names the kit and the rule} -setup {
        vanq::kit $kit
    } -body {
        vanq::rule no.such.rule
    } -returnCodes error -result "vanq: kit $kit has no rule no.such.rule"
}

test rule-source {a rule keeps the kit's own name for it} -setup {
    vanq::kit sg13g2
} -body {
    list [vanq::rule poly.width] [vanq::source poly.width]
} -result {0.13 Gat.a}

# GARBLED TABLES
test table-minimal {a small good table loads} -body {
    set table [vanq::read_table nokit [file join $cases minimal.tcl]]
    list [dict get $table supply] [dict get $table rules diff.space] [dict get $table sources diff.space]
} -result {1.8 0.27 difftap.3}

test table-unknown-word {a line with an unknown word} -body {
    vanq::read_table nokit [file join $cases unknown_word.tcl]
} -returnCodes error -result {vanq: kit nokit, unknown_word.tcl line 5: invalid command name "spacing"}

test table-not-a-number {a rule whose value is not a number} -body {
    vanq::read_table nokit [file join $cases not_a_number.tcl]
} -returnCodes error -result {vanq: kit nokit, not_a_number.tcl line 7: diff.space must be a number of um or volts, not 'wide'}

test table-too-few-values {a rule with no source} -body {
    vanq::read_table nokit [file join $cases too_few_values.tcl]
} -returnCodes error -result {vanq: kit nokit, too_few_values.tcl line 6: 'rule' takes 3 values, not 2}

test table-rule-twice {a rule given twice} -body {
    vanq::read_table nokit [file join $cases rule_twice.tcl]
} -returnCodes error -result {vanq: kit nokit, rule_twice.tcl line 8: rule diff.space is given twice}

test table-no-supply {a table with no supply line} -body {
    vanq::read_table nokit [file join $cases no_supply.tcl]
} -returnCodes error -result {vanq: kit nokit, no_supply.tcl: no supply line}

# GDS LAYERS
test table-gds {gds lines give each name its layer and purpose, and two names may share a layer} -body {
    dict get [vanq::read_table nokit [file join $cases gds_good.tcl]] gds
} -result {diff {1 0} tap {1 0} poly {5 0} nwell {31 0} pimplant {14 0} m1 {8 0} m1_label {8 25}}

test table-gds-twice {a GDS layer given twice} -body {
    vanq::read_table nokit [file join $cases gds_twice.tcl]
} -returnCodes error -result {vanq: kit nokit, gds_twice.tcl line 8: GDS layer tap is given twice}

test table-gds-not-whole {a purpose that is not a whole number} -body {
    vanq::read_table nokit [file join $cases gds_not_whole.tcl]
} -returnCodes error -result {vanq: kit nokit, gds_not_whole.tcl line 7: GDS layer tap takes two whole numbers, not '65 4.4'}

test table-gds-too-few {a gds line with no purpose} -body {
    vanq::read_table nokit [file join $cases gds_too_few.tcl]
} -returnCodes error -result {vanq: kit nokit, gds_too_few.tcl line 6: 'gds' takes 3 values, not 2}

test table-gds-bad-name {a GDS layer name that is not a name} -body {
    vanq::read_table nokit [file join $cases gds_bad_name.tcl]
} -returnCodes error -result {vanq: kit nokit, gds_bad_name.tcl line 6: GDS layer name 'Tap-1' is not a name}

test table-gds-none {a table with no gds lines has none} -body {
    dict get [vanq::read_table nokit [file join $cases minimal.tcl]] gds
} -result {}

foreach kit {sky130 sg13g2} taps {{65 44} {1 0}} {
    test table-gds-$kit {the kit's GDS layers for the ring check} -body {
        vanq::kit $kit
        set gds [dict get $vanq::table gds]
        list [dict get $gds tap] [lsort -unique [lmap name {diff tap poly nwell pimplant m1} { dict exists $gds $name }]]
    } -result [list $taps 1]
}

cleanupTests

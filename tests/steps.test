package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root sizing steps.tcl]

set cases [file join $here cases]

proc case_text {name} {
    global cases
    spice::slurp [file join $cases $name]
}

# COMMITTED BLOCKS
# make steps is outside CI, so the blocks are held to the inputs they were made from, and every row must pass.
set document [file join $root doc steps.md]
foreach kit $steps::kits {
    test steps-fresh-$kit "the $kit block of doc/steps.md was made from the inputs as they are" -body {
        set block [steps::read_block [spice::slurp $document] $kit]
        set current [steps::checksum]
        if {[dict get $block checksum] eq $current} { return fresh }
        return "stale: the block has [dict get $block checksum], the inputs give $current; run make steps"
    } -result fresh

    test steps-cases-$kit "the $kit block holds every case of sizing/steps.tcl, in order" -body {
        set block [steps::read_block [spice::slurp $document] $kit]
        set written [lmap row [dict get $block rows] { lmap name {kit bench corner at figure} { dict get $row $name } }]
        set expected [lmap case [steps::cases_of $kit] { lmap word $case { set word } }]
        if {$written eq $expected} { return ok }
        list written $written expected $expected
    } -result ok

    # One test a case, so that a case listed in tests/misses leaves the others gating.
    foreach case [steps::cases_of $kit] {
        lassign $case - bench corner at figure
        set name [join [list steps-pass $kit $bench $corner {*}$at $figure] -]
        test $name "the $kit row $bench $corner $at $figure passes" -body {
            set block [steps::read_block [spice::slurp $document] $kit]
            set found {}
            foreach row [dict get $block rows] {
                if {[lmap key {kit bench corner at figure} { dict get $row $key }] eq [list $kit $bench $corner $at $figure]} {
                    lappend found $row
                }
            }
            if {[llength $found] != 1} { return "[llength $found] rows for the case" }
            steps::recheck [lindex $found 0]
        } -result ok
    }
}

# COMPARISON
test steps-judge-inside {1.9 % above the reference passes} -body {
    dict get [steps::judge quench quench_ps {quench_ps 101.9 fired 1} {quench_ps 100 fired 1}] pass
} -result 1

test steps-judge-past {2.1 % above the reference fails} -body {
    set verdict [steps::judge quench quench_ps {quench_ps 102.1 fired 1} {quench_ps 100 fired 1}]
    list [dict get $verdict pass] [dict get $verdict reasons]
} -result {0 {{quench_ps differs from the reference by 2.10 %, more than 2 %}}}

test steps-judge-below-inside {1.9 % below a negative reference passes} -body {
    dict get [steps::judge quench quench_ps {quench_ps -101.9 fired 1} {quench_ps -100 fired 1}] pass
} -result 1

test steps-judge-below-past {2.1 % below the reference fails} -body {
    dict get [steps::judge quench quench_ps {quench_ps 97.9 fired 1} {quench_ps 100 fired 1}] pass
} -result 0

test steps-judge-fired-lost {firing 1 as committed and 0 in the reference fails} -body {
    set verdict [steps::judge quench quench_ps {quench_ps 100 fired 1} {quench_ps 100 fired 0}]
    list [dict get $verdict pass] [dict get $verdict firing] [dict get $verdict reasons]
} -result {0 {fired 1/0} {{fired is 1 as committed and 0 in the reference}}}

test steps-judge-fired-gained {firing 0 as committed and 1 in the reference fails} -body {
    set verdict [steps::judge quench quench_ps {quench_ps 100 fired 0} {quench_ps 100 fired 1}]
    list [dict get $verdict pass] [dict get $verdict firing]
} -result {0 {fired 0/1}}

test steps-judge-second-firing {a change of the second firing figure of deadtime fails} -body {
    set verdict [steps::judge deadtime dead_max_ns {dead_max_ns 388 fired_min 1 fired_max 1 fired_30 1} {dead_max_ns 388 fired_min 1 fired_max 0 fired_30 1}]
    list [dict get $verdict pass] [dict get $verdict firing]
} -result {0 {fired_min 1/1, fired_max 1/0, fired_30 1/1}}

test steps-judge-third-firing {a change of the firing at I_30 of deadtime fails} -body {
    set verdict [steps::judge deadtime dead_max_ns {dead_max_ns 388 fired_min 1 fired_max 1 fired_30 0} {dead_max_ns 388 fired_min 1 fired_max 1 fired_30 1}]
    list [dict get $verdict pass] [dict get $verdict firing]
} -result {0 {fired_min 1/1, fired_max 1/1, fired_30 0/1}}

test steps-judge-stuck {modes with stuck the same in both runs passes} -body {
    dict get [steps::judge modes late_quench_ps {late_quench_ps 120 stuck 0} {late_quench_ps 121 stuck 0}] pass
} -result 1

test steps-judge-leak-fired {leak that fires in both runs fails} -body {
    dict get [steps::judge leak static_na {static_na 288 fired 1} {static_na 288 fired 1}] reasons
} -result {{fired is 1, but the leak trigger lies beyond the run}}

test steps-judge-none {a figure that is none fails} -body {
    dict get [steps::judge quench quench_ps {quench_ps none fired 1} {quench_ps 100 fired 1}] reasons
} -result {{the committed run's quench_ps is none}}

test steps-judge-missing-firing {a run without its firing figure fails} -body {
    dict get [steps::judge quench quench_ps {quench_ps 100} {quench_ps 100 fired 1}] reasons
} -result {{the committed run printed no fired}}

test steps-judge-firing-range {a firing figure that is neither 0 nor 1 fails} -body {
    dict get [steps::judge quench quench_ps {quench_ps 100 fired 0.5} {quench_ps 100 fired 1}] reasons
} -result {{the committed run's fired is 0.5, not 0 or 1}}

test steps-judge-zero-reference {a reference of 0 against a committed figure that is not fails} -body {
    dict get [steps::judge leak static_na {static_na 1 fired 0} {static_na 0 fired 0}] reasons
} -result {{the reference static_na is 0}}

test steps-judge-unknown-bench {a bench without firing figures fails} -body {
    steps::judge jitter jitter_ns {jitter_ns 1} {jitter_ns 1}
} -returnCodes error -result {steps: no firing figure is known for the bench jitter}

# OUTPUT OF SIGNOFF SIM
proc quench_outcomes {committed_code committed_file reference_code reference_file} {
    set name sky130_quench_slow_cold_ve0.9_spad_series2000
    dict create [list $name committed] [dict create code $committed_code text [case_text $committed_file]] \
        [list $name reference] [dict create code $reference_code text [case_text $reference_file]]
}

test steps-figures {the run's line of signoff sim} -body {
    set figures [steps::figures [case_text steps_output.txt] quench slow_cold {ve=0.9 spad_series=2000}]
    list [dict get $figures quench_ps] [dict get $figures quenched] [dict get $figures fired]
} -result {237.2 none 1}

test steps-figures-conditions {of the lines of a sweep, the one with exactly the case's conditions} -body {
    set text [case_text steps_sweep.txt]
    lmap at {{ve=1.0} {ve=1.0 spad_series=2000} {spad_series=500 ve=1} {}} {
        if {[catch {dict get [steps::figures $text recharge slow_cold $at] recharge_ps} value]} { set value $value }
        set value
    }
} -result {352.1 353.3 351.4 {signoff sim printed no line for recharge at slow_cold}}

test steps-figures-range {a name printed twice reads as a range, which is no figure} -body {
    set figures [steps::figures [case_text steps_sweep.txt] recharge slow_cold ve=1.0]
    lindex [steps::value $figures rise committed] 1
} -result {the committed run's rise is '1.0533e-08..5.8551e-07', not one number}

test steps-figures-other-corner {no line for the corner fails} -body {
    steps::figures [case_text steps_output.txt] quench fast_hot {ve=0.9 spad_series=2000}
} -returnCodes error -result {signoff sim printed no line for quench at fast_hot ve=0.9 spad_series=2000}

test steps-figures-fault {a failed run's line fails} -body {
    steps::figures [case_text steps_fault.txt] recharge slow_cold ve=1.0
} -returnCodes error -match glob -result {signoff sim printed a line that cannot be read: ngspice stopped*}

test steps-result-exit {a run that exits 1 without a missed row fails its case even with both figures} -body {
    set result [steps::result {sky130 quench slow_cold {ve=0.9 spad_series=2000} quench_ps} \
        [quench_outcomes 1 steps_output.txt 0 steps_output.txt]]
    list [dict get $result pass] [dict get $result difference] [dict get $result reasons]
} -result {0 0.00 {{the committed run exited 1 (Not a sign-off. Schematic of aqr_pixel; runs in build/signoff/aqr_sky130.sim.quench/spec)}}}

test steps-result-missed-both {a row missed in both runs explains their exit of 1, and the case passes with a note} -body {
    set result [steps::result {sky130 quench slow_cold {ve=0.9 spad_series=2000} quench_ps} \
        [quench_outcomes 1 steps_missed.txt 1 steps_missed.txt]]
    lindex [steps::row $result] end
} -result {pass, with row quench_agreement missed in both runs}

test steps-result-missed-one {a row missed in one run only fails} -body {
    set result [steps::result {sky130 quench slow_cold {ve=0.9 spad_series=2000} quench_ps} \
        [quench_outcomes 1 steps_missed.txt 0 steps_output.txt]]
    dict get $result reasons
} -result {{row quench_agreement is missed as committed and not printed in the reference}}

test steps-result-fault {a run that failed fails its case} -body {
    set name sky130_recharge_slow_cold_ve1.0
    set outcomes [dict create [list $name committed] [dict create code 1 text [case_text steps_fault.txt]] \
        [list $name reference] [dict create code 0 text [case_text steps_fault.txt]]]
    set result [steps::result {sky130 recharge slow_cold {ve=1.0} recharge_ps} $outcomes]
    list [dict get $result pass] [dict get $result reasons]
} -result {0 {{committed: signoff sim printed a line that cannot be read: ngspice stopped: timestep too small} {reference: signoff sim printed a line that cannot be read: ngspice stopped: timestep too small}}}

test steps-result-missing {a case whose runs are missing fails} -body {
    dict get [steps::result {sky130 leak fast_hot {} static_na} {}] pass
} -result 0

# REFERENCE COPIES
test steps-deck-reference {a deck's reference paces at 2 ps and caps the step at a tenth} -body {
    set text [steps::deck_reference [case_text steps_deck.sp] [file join $cases steps_deck.sp]]
    regexp -all -inline -line {^\.param \w+=\S+$} $text
} -result {{.param pace=2p} {.param coarse=200p}}

test steps-deck-least {the reference's cap is never below 2 ps} -body {
    set text [string map {coarse=2n coarse=5p} [case_text steps_deck.sp]]
    regexp -inline -line {^\.param coarse=\S+$} [steps::deck_reference $text [file join $cases steps_deck.sp]]
} -result {{.param coarse=2p}}

test steps-deck-twice {a deck with two coarse lines fails, naming the file} -body {
    steps::deck_reference [case_text steps_deck_twice.sp] [file join $cases steps_deck_twice.sp]
} -returnCodes error -result {steps: tests/cases/steps_deck_twice.sp has 2 lines .param coarse=VALUE, not exactly one}

test steps-deck-none {a deck without a pace line fails, naming the file} -body {
    set text [string map {.param\ pace=5p {}} [case_text steps_deck.sp]]
    steps::deck_reference $text [file join $cases steps_deck.sp]
} -returnCodes error -result {steps: tests/cases/steps_deck.sp has 0 lines .param pace=VALUE, not exactly one}

test steps-deck-garbled {a pace that is no SPICE number fails} -body {
    set text [string map {pace=5p pace=fast} [case_text steps_deck.sp]]
    steps::deck_reference $text [file join $cases steps_deck.sp]
} -returnCodes error -result {steps: tests/cases/steps_deck.sp: sizing: 'fast' is not a SPICE number}

test steps-modes-reference {the modes reference at 2 ps, with the plateau and the caps at a tenth} -body {
    set text [steps::modes_reference [case_text steps_modes.tcl] [file join $cases steps_modes.tcl]]
    string trim $text
} -result {set fine 20e-12
set pace_step 2e-12
set plateau_step 10e-12
set settings {
    shortest {select 1m maximum_step 10p}
    longest {select 1e15 maximum_step 200p}
}}

test steps-modes-no-step {a settings line without maximum_step fails, naming the file} -body {
    set text [string map {{select 1m maximum_step 100p} {select 1m}} [case_text steps_modes.tcl]]
    steps::modes_reference $text [file join $cases steps_modes.tcl]
} -returnCodes error -result {steps: tests/cases/steps_modes.tcl: settings line 'shortest {select 1m}' has 0 maximum_step, not exactly one}

test steps-modes-no-plateau {modes.tcl without plateau_step fails, naming the file} -body {
    set text [string map {{set plateau_step 100e-12} {}} [case_text steps_modes.tcl]]
    steps::modes_reference $text [file join $cases steps_modes.tcl]
} -returnCodes error -result {steps: tests/cases/steps_modes.tcl has 0 lines set plateau_step VALUE, not exactly one}

# DOCUMENT BLOCKS
test steps-block-good {a block is read back with its checksum and rows, and each row passes} -body {
    set block [steps::read_block [case_text steps_good.md] sky130]
    list [string range [dict get $block checksum] 0 7] [lmap row [dict get $block rows] { steps::recheck $row }]
} -result {0f1e2d3c {ok ok ok}}

test steps-block-missing {a document without the block fails} -body {
    steps::read_block [case_text steps_no_block.md] sky130
} -returnCodes error -result {steps: doc/steps.md has no steps block for sky130}

test steps-block-other-kit {a document with only the other kit's block fails} -body {
    steps::read_block [case_text steps_good.md] sg13g2
} -returnCodes error -result {steps: doc/steps.md has no steps block for sg13g2}

test steps-block-garbled {a garbled row fails} -body {
    steps::read_block [case_text steps_garbled.md] sky130
} -returnCodes error -match glob -result {steps: line 5 of the sky130 block of doc/steps.md cannot be read: reference '6.8x' is no number*}

test steps-block-no-checksum {a block without its checksum line fails} -body {
    steps::read_block [case_text steps_no_checksum.md] sky130
} -returnCodes error -result {steps: the sky130 block of doc/steps.md has no checksum line}

test steps-block-failed-row {a row written as failed does not pass} -body {
    set block [steps::read_block [case_text steps_failed.md] sky130]
    steps::recheck [lindex [dict get $block rows] 0]
} -result {fail: recharge_ps differs from the reference by 2.44 %, more than 2 %}

test steps-block-edited {a row whose verdict was edited to pass is judged again from its figures} -body {
    set text [string map {{| fail: recharge_ps differs from the reference by 2.44 %, more than 2 % |} {| pass |}} [case_text steps_failed.md]]
    steps::recheck [lindex [dict get [steps::read_block $text sky130] rows] 0]
} -result {recharge_ps differs from the reference by 2.44 %, more than 2 %}

test steps-block-difference {a row whose difference does not follow from its figures fails} -body {
    set text [string map {{| 0.13 |} {| 0.10 |}} [case_text steps_good.md]]
    steps::recheck [lindex [dict get [steps::read_block $text sky130] rows] 0]
} -result {the difference reads 0.10 %, but the figures give 0.13 %}

# INPUTS
test steps-inputs {the checksum covers every input pattern, and the tool itself} -body {
    set files [lmap file [steps::input_files] { steps::relative $file }]
    list [expr {"sizing/steps.tcl" in $files}] [expr {"benches/modes.tcl" in $files}] \
        [expr {"signoff/aqr_sg13g2.limits.toml" in $files}] [llength [lsearch -all $files benches/*/settings.spice]]
} -result {1 1 1 2}

test steps-arguments {kits, --write and -j} -body {
    steps::arguments {sg13g2 --write -j 4}
} -result {kits sg13g2 write 1 jobs 4}

test steps-arguments-unknown {an unknown word fails} -body {
    steps::arguments {sky130 --fast}
} -returnCodes error -match glob -result {steps: '--fast' is neither a kit (sky130, sg13g2) nor an option*}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools grid.tcl]

# FIRST GRID
test grid-first-spans {every step up to the recharge span's last, then every fifth} -body {
    grid::first {{3 1} {15 5}}
} -result {0 1 2 3 5 10 15}

test grid-first-plateau {every fifth step, then every 25th on the plateau} -body {
    grid::first {{12 5} {75 25}}
} -result {0 5 10 25 50 75}

test grid-first-last {the last step is taken when it is no multiple of the stride} -body {
    grid::first {{12 5}}
} -result {0 5 10 12}

test grid-first-empty {a span with the last of the one before is empty} -body {
    grid::first {{10 5} {10 25}}
} -result {0 5 10}

test grid-first-backwards {a span that ends before the one before fails} -body {
    grid::first {{10 5} {8 25}}
} -returnCodes error -result {grid: span '8 25' ends before step 10}

test grid-first-garbled {a stride that is no whole number fails} -body {
    grid::first {{10 5} {50 2.5}}
} -returnCodes error -result {grid: stride '2.5' is not a whole number of at least 1}

test grid-first-none {no span fails} -body {
    grid::first {}
} -returnCodes error -result {grid: no span}

# REFINEMENT
test grid-between-differ {neighbours that end differently are refined to the stride} -body {
    grid::between {{0 {1 0 0 0 0}} {25 {1 1 1 0 0}} {50 {1 1 1 0 0}}} 5
} -result {{5 10 15 20}}

test grid-between-differ-reversed {the same with the outcomes in the other order} -body {
    grid::between {{0 {1 1 1 0 0}} {25 {1 0 0 0 0}} {50 {1 0 0 0 0}}} 5
} -result {{5 10 15 20}}

test grid-between-agree {neighbours that end alike are not refined} -body {
    grid::between {{0 {1 1 1 0 0}} {25 {1 1 1 0 0}} {50 {1 1 1 0 0}}} 5
} -result {}

test grid-between-one-flag {one flag alone marks an interval, at either end of the grid} -body {
    list [grid::between {{0 {1 1 0 0 0}} {5 {1 1 1 0 0}} {10 {1 1 1 0 0}}} 1] \
        [grid::between {{0 {1 1 1 0 0}} {5 {1 1 1 0 0}} {10 {1 1 1 1 0}}} 1]
} -result {{{1 2 3 4}} {{6 7 8 9}}}

test grid-between-two {two intervals that differ are refined apart} -body {
    grid::between {{0 a} {5 b} {10 b} {15 a}} 1
} -result {{1 2 3 4} {11 12 13 14}}

test grid-between-off-lattice {an interval from a step off the stride's lattice takes only the stride's multiples} -body {
    grid::between {{37 a} {50 b}} 5
} -result {{40 45}}

test grid-between-adjacent {neighbours one stride apart give nothing} -body {
    list [grid::between {{4 a} {5 b}} 1] [grid::between {{5 a} {10 b}} 5]
} -result {{} {}}

test grid-between-order {steps out of order fail} -body {
    grid::between {{0 a} {25 b} {20 b}} 5
} -returnCodes error -result {grid: step 20 follows step 25}

test grid-between-garbled-step {a step that is no whole number fails} -body {
    grid::between {{0 a} {2x b}} 1
} -returnCodes error -result {grid: step '2x' is not a whole number of at least 0}

test grid-between-garbled-case {a case without its outcome fails} -body {
    grid::between {{0 a} {5}} 1
} -returnCodes error -result {grid: case '5' is not a step and an outcome}

test grid-between-stride {a stride of 0 fails} -body {
    grid::between {{0 a} {5 b}} 0
} -returnCodes error -result {grid: stride '0' is not a whole number of at least 1}

cleanupTests

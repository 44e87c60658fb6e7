package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools spice.tcl]
source [file join $root tools raw.tcl]

set cases [file join $here cases]
set runs [file join $root build tests raw]
set faults [file join $runs faults]
file delete -force $faults
file mkdir $faults

# Runs one deck from tests/cases in a fresh folder of its own.
proc run_case {name} {
    global cases runs
    set folder [file join $runs $name]
    file delete -force $folder
    spice::run sky130 $folder $name [spice::slurp [file join $cases $name.sp]]
}

proc bytes {file} {
    set channel [open $file]
    fconfigure $channel -translation binary
    set data [read $channel]
    close $channel
    return $data
}

# Writes a faulty copy of a raw file into the faults folder and reads it.
proc read_fault {name data} {
    global faults
    set file [file join $faults $name.raw]
    set channel [open $file w]
    fconfigure $channel -translation binary
    puts -nonewline $channel $data
    close $channel
    raw::read $file
}

# The PWL sources of raw_pulses.sp as time and value pairs.
set sources {
    wide_first {0 0 1e-9 0 1.1e-9 1 3.1e-9 1 3.2e-9 0 5e-9 0 5.1e-9 1 6.1e-9 1 6.2e-9 0}
    narrow_first {0 0 1e-9 0 1.1e-9 1 2.1e-9 1 2.2e-9 0 5e-9 0 5.1e-9 1 7.1e-9 1 7.2e-9 0}
}

proc pwl {pairs time} {
    foreach {start low} [lrange $pairs 0 end-2] {end high} [lrange $pairs 2 end] {
        if {$time <= $end} { return [expr {$low + ($high - $low) * ($time - $start) / ($end - $start)}] }
    }
    lindex $pairs end
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# RUNS
test raw-run-pulses {the pulse deck runs and measures its own RC pulse} -body {
    set pulses_log [run_case raw_pulses]
    set measured [spice::figure [spice::figures $pulses_log] slow_width]
    expr {$measured > 2e-9 && $measured < 2.2e-9}
} -result 1

foreach {name run} {raw_dead_min min raw_dead_max max raw_dead_30 30 raw_dead_stuck max} {
    test raw-run-$name "the $name deck runs and writes its raw file" -body {
        set logs($name) [run_case $name]
        file exists [file join $runs $name deadtime_$run.raw]
    } -result 1
}

set binary_file [file join $runs raw_pulses raw_binary.raw]
set ascii_file [file join $runs raw_pulses raw_ascii.raw]

# READING
foreach form {binary ascii} {
    set file [set ${form}_file]

    test raw-plots-$form "a $form file with a transient and then an AC plot" -body {
        lmap plot [raw::read $file] {
            list [dict get $plot plotname] [dict get $plot complex] [lindex [dict get $plot names] 0] \
                [lsort [lrange [dict get $plot names] 1 end]]
        }
    } -result [list \
        {{Transient Analysis} 0 time {i(vnarrow) i(vwide) slow_width v(narrow_first) v(slow) v(wide_first)}} \
        {{AC Analysis} 1 frequency {i(vnarrow) i(vwide) v(narrow_first) v(slow) v(wide_first)}}]

    test raw-time-$form "the $form time vector runs from 0 to 10 ns and always increases" -body {
        set times [raw::vector [lindex [raw::read $file] 0] time]
        set increasing 1
        foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
            if {$later <= $earlier} { set increasing 0 }
        }
        list [expr {[lindex $times 0] == 0}] [near [lindex $times end] 10e-9 1e-12] $increasing [expr {[llength $times] > 500}]
    } -result {1 1 1 1}

    # ngspice places a time point on every PWL corner, so the sources are exact at every sample.
    test raw-waveform-$form "both $form source vectors follow their PWL at every sample" -body {
        set plot [lindex [raw::read $file] 0]
        set times [raw::vector $plot time]
        set off {}
        foreach {node pairs} $sources {
            set count 0
            foreach time $times value [raw::vector $plot v($node)] {
                if {abs($value - [pwl $pairs $time]) > 1e-9} { incr count }
            }
            lappend off $node $count
        }
        set off
    } -result {wide_first 0 narrow_first 0}

    test raw-complex-$form "the $form AC plot holds the RC response as real and imaginary parts" -body {
        set plot [lindex [raw::read $file] 1]
        set count 0
        foreach frequency [raw::vector $plot frequency] value [raw::vector $plot v(slow)] {
            set x [expr {2 * acos(-1) * [lindex $frequency 0] * 1e3 * 0.3e-12}]
            lassign $value real imaginary
            if {abs($real - 1 / (1 + $x * $x)) > 1e-9 || abs($imaginary + $x / (1 + $x * $x)) > 1e-9} { incr count }
        }
        list [llength [raw::vector $plot frequency]] $count
    } -result {17 0}
}

test raw-binary-ascii {the binary and ASCII files hold the same values to 1e-12} -body {
    set count 0
    foreach binary_plot [raw::read $binary_file] ascii_plot [raw::read $ascii_file] {
        foreach name [dict get $binary_plot names] {
            foreach one [join [raw::vector $binary_plot $name]] other [join [raw::vector $ascii_plot $name]] {
                if {abs($one - $other) > 1e-12 * max(abs($one), 1e-30)} { incr count }
            }
        }
    }
    set count
} -result 0

test raw-names-case {names are matched without regard to case} -body {
    set plot [lindex [raw::read $binary_file] 0]
    expr {[raw::vector $plot V(Wide_First)] eq [raw::vector $plot v(wide_first)]}
} -result 1

test raw-vector-missing {a missing vector names the vectors of the file} -body {
    raw::vector [lindex [raw::read $binary_file] 0] v(nothing)
} -returnCodes error -result {raw: raw_binary.raw has no vector v(nothing); its vectors are time, v(narrow_first), v(slow), slow_width, i(vnarrow), i(vwide), v(wide_first)}

test raw-read-one {a file with two plots where one is wanted} -body {
    raw::read_one $binary_file
} -returnCodes error -result {raw: raw_binary.raw holds 2 plots, not one}

test raw-file-missing {a raw file that does not exist} -body {
    raw::read [file join $faults none.raw]
} -returnCodes error -match glob -result {raw: no raw file */faults/none.raw}

# FAULTS
# The binary data start after the line Binary: of the first plot, 7 real vectors a point.
set binary_data [bytes $binary_file]
set ascii_data [bytes $ascii_file]
set start [expr {[string first "Binary:\n" $binary_data] + 8}]

test raw-truncated-transient {a binary copy cut in the middle of the transient data} -body {
    read_fault truncated_transient [string range $binary_data 0 [expr {$start + 8 * 7 * 100 + 3}]]
} -returnCodes error -result {raw: truncated_transient.raw plot 1 is truncated: it holds 700 of the 3815 values its header promises}

test raw-truncated-ac {a binary copy without its last value} -body {
    read_fault truncated_ac [string range $binary_data 0 end-16]
} -returnCodes error -result {raw: truncated_ac.raw plot 2 is truncated: it holds 101 of the 102 values its header promises}

test raw-truncated-ascii {an ASCII copy without its last three lines} -body {
    set lines [split $ascii_data \n]
    read_fault truncated_ascii [join [lrange $lines 0 end-3] \n]
} -returnCodes error -result {raw: truncated_ascii.raw plot 2 is truncated: it ends at point 16 of the 17 its header promises}

test raw-garbled-count {a point count that is not a number} -body {
    read_fault garbled_count [regsub {No. Points: 545} $binary_data {No. Points: 5x5}]
} -returnCodes error -result {raw: garbled_count.raw plot 1: No. Points is not a count: '5x5'}

test raw-garbled-value {an ASCII value with two decimal points} -body {
    read_fault garbled_value [regsub {\n 3\t[^\n]*} $ascii_data "\n 3\t1.2.3e-09"]
} -returnCodes error -result {raw: garbled_value.raw plot 1 has a value line that cannot be read at point 3: ' 3 1.2.3e-09'}

test raw-garbled-nan {a binary value that is not a number} -body {
    set nan [binary format q NaN]
    set offset [expr {$start + 8 * (7 * 10 + 2)}]
    read_fault garbled_nan [string replace $binary_data $offset [expr {$offset + 7}] $nan]
} -returnCodes error -result {raw: garbled_nan.raw plot 1 has the value NaN at point 10}

test raw-garbled-overflow {an ASCII value too large for a double} -body {
    read_fault garbled_overflow [regsub {\n 5\t[^\n]*} $ascii_data "\n 5\t1e400"]
} -returnCodes error -result {raw: garbled_overflow.raw plot 1 has the value Inf at point 5}

test raw-garbled-variable {a variable line without its type} -body {
    read_fault garbled_variable [regsub {\t2\tv\(slow\)\tvoltage} $binary_data "\t2\tv(slow)"]
} -returnCodes error -result {raw: garbled_variable.raw plot 1 variable line 3 cannot be read: ' 2 v(slow)'}

test raw-header-order {Flags before Plotname} -body {
    read_fault header_order [regsub {(Plotname: [^\n]*\n)(Flags: [^\n]*\n)} $binary_data {\2\1}]
} -returnCodes error -result {raw: header_order.raw plot 1 header line 4: Flags is out of order, Plotname was expected}

test raw-header-unknown {a header line that ngspice does not write} -body {
    read_fault header_unknown [regsub {Flags: } $binary_data "Color: red\nFlags: "]
} -returnCodes error -result {raw: header_unknown.raw plot 1 header line 5 has the unknown key Color}

test raw-header-no-values {a binary section named otherwise} -body {
    read_fault header_no_values [regsub {Binary:\n} $binary_data "Data:\n"]
} -returnCodes error -result {raw: header_no_values.raw plot 1 has 'Data:' where Binary: or Values: belongs}

test raw-trailing-text {text after the last plot} -body {
    read_fault trailing_text "${binary_data}end\n"
} -returnCodes error -result {raw: trailing_text.raw plot 3 header line 1 is not a header line: 'end'}

test raw-empty {an empty file} -body {
    read_fault empty ""
} -returnCodes error -result {raw: empty.raw plot 1 ends inside its header}

# EDGES
test raw-crossings-interpolated {crossings fall between samples by linear interpolation} -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1 1 0 0}
    list [raw::crossings $times $values 0.25 rising] [raw::crossings $times $values 0.25 falling]
} -result {1.25 3.75}

test raw-crossings-from {a crossing exactly at the start time counts and an earlier one does not} -body {
    set times {0 1 2 3 4 5 6 7}
    set values {0 1 0 1 0 1 0 1}
    list [raw::crossings $times $values 0.5 rising 2.5] [raw::crossings $times $values 0.5 rising 2.6]
} -result {{2.5 4.5 6.5} {4.5 6.5}}

test raw-crossings-touch {a sample exactly at the level gives one rise and one fall} -body {
    set times {0 1 2}
    set values {0 0.5 0}
    list [raw::crossings $times $values 0.5 rising] [raw::crossings $times $values 0.5 falling] \
        [raw::first_pulse $times $values 0.5]
} -result {1.0 1.0 0.0}

test raw-crossings-direction {a direction other than rising or falling} -body {
    raw::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {raw: the direction is rising or falling, not up}

test raw-crossings-lengths {times and values of different lengths} -body {
    raw::crossings {0 1 2} {0 1} 0.5 rising
} -returnCodes error -result {raw: 3 times against 2 values}

set times {0 1 2 3 4 5 6 7 8 9 10 11 12}
test raw-first-wide-narrow {a wide pulse then a narrow one} -body {
    set values {0 1 1 1 1 0 0 1 1 0 0 0 0}
    list [raw::first_pulse $times $values 0.5] [raw::first_pulse $times $values 0.5 5]
} -result {4.0 2.0}

test raw-first-narrow-wide {a narrow pulse then a wide one} -body {
    set values {0 1 1 0 0 1 1 1 1 1 0 0 0}
    list [raw::first_pulse $times $values 0.5] [raw::first_pulse $times $values 0.5 3]
} -result {2.0 5.0}

test raw-first-high-start {a signal that starts high is measured from its first rise} -body {
    raw::first_pulse $times {1 1 0 0 1 1 1 0 0 0 0 0 0} 0.5
} -result 3.0

test raw-first-no-rise {no rise after the start time} -body {
    list [catch {raw::first_pulse $times {0 1 1 0 0 0 0 0 0 0 0 0 0} 0.5 4} message options] \
        $message [dict get $options -errorcode]
} -result {1 {raw: no rising edge through 0.5 at or after 4} {RAW EDGE rising}}

test raw-first-no-fall {a rise that never falls} -body {
    list [catch {raw::first_pulse $times {0 0 0 1 1 1 1 1 1 1 1 1 1} 0.5} message options] \
        $message [dict get $options -errorcode]
} -result {1 {raw: no falling edge through 0.5 after the rise at 2.5} {RAW EDGE falling}}

foreach form {binary ascii} {
    test raw-first-file-$form "first and second pulse widths in both orders from the $form file" -body {
        set plot [lindex [raw::read [set ${form}_file]] 0]
        set times [raw::vector $plot time]
        set widths {}
        foreach node {wide_first narrow_first} {
            set values [raw::vector $plot v($node)]
            lappend widths [near [raw::first_pulse $times $values 0.5] 2.1e-9 1e-9] \
                [near [raw::first_pulse $times $values 0.5 4e-9] 1.1e-9 1e-9]
        }
        set widths
    } -result {1 1 0 0}

    # ngspice prints 7 digits, well inside the tolerance.
    test raw-meas-$form "the first RC pulse from the $form file against ngspice's meas" -body {
        set plot [lindex [raw::read [set ${form}_file]] 0]
        set width [raw::first_pulse [raw::vector $plot time] [raw::vector $plot v(slow)] 0.5 0]
        near $width [spice::figure [spice::figures $pulses_log] slow_width] 1e-3
    } -result 1
}

# POST SCRIPT
# A run folder as signoff leaves it, with copies of raw files (source, then name in the folder) and a log.
proc run_folder {name copies log} {
    global runs
    set folder [file join $runs $name]
    file delete -force $folder
    file mkdir $folder
    foreach {source target} $copies {
        file copy $source [file join $folder $target]
    }
    spice::write [file join $folder run.log] $log
    return $folder
}

# The raw file of each dead-time deck, copied as the raw file of the named run of the bench.
proc post_folder {name raws log} {
    global runs
    set copies {}
    foreach {deck target} $raws {
        lappend copies [glob [file join $runs $deck deadtime_*.raw]] deadtime_$target.raw
    }
    run_folder post_$name $copies $log
}

# Runs a post script from the project root with only the given SIGNOFF variables set and returns its figures.
proc run_script {script settings} {
    global root env
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    array set env $settings
    set here [pwd]
    cd $root
    try {
        set output [exec [info nameofexecutable] tools/$script.tcl]
    } finally {
        cd $here
        array unset env SIGNOFF_*
        array set env $saved
    }
    spice::figures $output
}

proc run_post {folder {vdd 1.8}} {
    run_script dead_raw [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
}

# Cuts the last 8 bytes off a raw file.
proc truncate {file} {
    set data [bytes $file]
    set channel [open $file w]
    fconfigure $channel -translation binary
    puts -nonewline $channel [string range $data 0 end-8]
    close $channel
}

# A log with one line of the hand log replaced.
proc with {log name value} {
    regsub -line "^$name = .*\$" $log "$name = $value"
}

proc widths {figures args} {
    lmap name $args { format %.4f [dict get $figures dead_raw_${name}_ns] }
}

set hand_log [spice::slurp [file join $cases raw_dead.txt]]
set all_raws {raw_dead_min min raw_dead_max max raw_dead_30 30}

# The min deck's second pulse is the longer and the max deck's the shorter, so each row takes the second.
test raw-post-figures {the post script on the logs the decks wrote} -body {
    set figures [run_post [post_folder figures $all_raws "$logs(raw_dead_min)$logs(raw_dead_max)$logs(raw_dead_30)"]]
    list [dict keys $figures] [widths $figures min max min_first min_second max_first max_second 30_first 30_second] \
        [dict get $figures raw_agree_pct]
} -result {{dead_raw_min_ns dead_raw_max_ns dead_raw_min_first_ns dead_raw_min_second_ns dead_raw_max_first_ns dead_raw_max_second_ns dead_raw_30_first_ns dead_raw_30_second_ns raw_agree_pct} {3.1000 1.1000 1.1000 3.1000 6.1000 1.1000 2.0000 2.2000} 0.0000}

test raw-post-swapped {the min run with the longer pulse first and the max run with the shorter first} -body {
    set log [spice::slurp [file join $cases raw_dead_swapped.txt]]
    set figures [run_post [post_folder swapped {raw_dead_max min raw_dead_min max raw_dead_30 30} $log]]
    list [widths $figures min max min_first max_first] [dict get $figures raw_agree_pct]
} -result {{6.1000 1.1000 6.1000 1.1000} 0.0000}

foreach run {min max} {
    test raw-post-agree-$run-off "the second pulse of the $run run disagrees by 10 % of the larger and the rest by 5 %" -body {
        set log [spice::slurp [file join $cases raw_dead_${run}_off.txt]]
        dict get [run_post [post_folder ${run}_off $all_raws $log]] raw_agree_pct
    } -result 9.0909
}

test raw-post-not-at-rest {not at rest before the second trigger at VSS, where the bench prints the window} -body {
    set log [with [with [with $hand_log rest_min_second 0] dead_min_second_ns 10] dead_min_ns 10]
    set figures [run_post [post_folder not_at_rest $all_raws $log]]
    list [widths $figures min min_first min_second] [dict get $figures raw_agree_pct]
} -result {{10.0000 1.1000 10.0000} 0.0000}

test raw-post-rest-held {a width printed for a pixel not at rest disagrees with the 0 that the raw file gives} -body {
    set figures [run_post [post_folder rest_held $all_raws [with $hand_log rest_max_first 0]]]
    list [widths $figures max_first] [dict get $figures raw_agree_pct]
} -result {0.0000 100.0000}

test raw-post-unpaced {a second fall outside its span at I_30, where the bench prints the window} -body {
    set log [with [with $hand_log paced_30_second 0] dead_30_second_ns 10]
    set figures [run_post [post_folder unpaced $all_raws $log]]
    list [widths $figures 30_first 30_second] [dict get $figures raw_agree_pct]
} -result {{2.0000 10.0000} 0.0000}

# The second pulse at I_30 falls 3.25 ns after its trigger.
foreach {name window result} {past 3.24 {2.0000 3.2400} inside 3.26 {2.0000 2.2000}} {
    test raw-post-window-$name "a window of $window ns at I_30" -body {
        widths [run_post [post_folder window_$name $all_raws [with $hand_log window_30_ns $window]]] 30_first 30_second
    } -result $result
}

test raw-post-stuck {OUT never falls in the max run, so 0 is printed for that minimum row} -body {
    widths [run_post [post_folder stuck {raw_dead_min min raw_dead_stuck max raw_dead_30 30} $hand_log]] \
        min max max_first max_second
} -result {3.1000 0.0000 0.0000 0.0000}

test raw-post-no-rise {OUT never reaches half a 5 V supply, so the max run prints 0 and the others their windows} -body {
    widths [run_post [post_folder no_rise $all_raws $hand_log] 5] min max 30_first 30_second
} -result {10.0000 0.0000 10.0000 10.0000}

test raw-post-after-trigger {a pulse that ends before the trigger is passed over} -body {
    widths [run_post [post_folder after_trigger $all_raws [with $hand_log trigger_ns 3.0]]] min_first
} -result 3.1000

test raw-post-missing-trigger {the log prints no trigger_ns} -body {
    run_post [post_folder missing_trigger $all_raws [regsub -line {^trigger_ns.*$} $hand_log ""]]
} -returnCodes error -result {dead_raw: run.log prints no trigger_ns}

test raw-post-missing-again {the log prints no again_30_ns} -body {
    run_post [post_folder missing_again $all_raws [regsub -line {^again_30_ns.*$} $hand_log ""]]
} -returnCodes error -result {dead_raw: run.log prints no again_30_ns}

test raw-post-missing-raw {the raw file of the run at I_30 is missing} -body {
    run_post [post_folder missing_raw {raw_dead_min min raw_dead_max max} $hand_log]
} -returnCodes error -match glob -result {dead_raw: raw: no raw file */post_missing_raw/deadtime_30.raw}

test raw-post-truncated-raw {the min raw file is cut short} -body {
    set folder [post_folder truncated_raw $all_raws $hand_log]
    truncate [file join $folder deadtime_min.raw]
    run_post $folder
} -returnCodes error -match glob -result {dead_raw: raw: deadtime_min.raw plot 1 is truncated: *}

test raw-post-missing-line {the log prints no dead_max_ns} -body {
    run_post [post_folder missing_line $all_raws [regsub -line {^dead_max_ns.*$} $hand_log ""]]
} -returnCodes error -result {dead_raw: run.log prints no dead_max_ns}

test raw-post-missing-window {the log prints no window_min_ns} -body {
    run_post [post_folder missing_window $all_raws [regsub -line {^window_min_ns.*$} $hand_log ""]]
} -returnCodes error -result {dead_raw: run.log prints no window_min_ns}

test raw-post-rest-half {the log prints a rest flag as neither 0 nor 1} -body {
    run_post [post_folder rest_half $all_raws [with $hand_log rest_min_first 0.5]]
} -returnCodes error -result {dead_raw: run.log prints rest_min_first as 0.5, not 0 or 1}

test raw-post-paced-word {the log prints a paced flag as a word} -body {
    run_post [post_folder paced_word $all_raws [with $hand_log paced_max_second yes]]
} -returnCodes error -result {dead_raw: run.log prints paced_max_second as yes, not a number}

test raw-post-twice {the log prints dead_min_second_ns twice} -body {
    run_post [post_folder twice $all_raws "${hand_log}dead_min_second_ns = 2.0\n"]
} -returnCodes error -result {dead_raw: run.log prints dead_min_second_ns more than once}

test raw-post-no-log {no file in the folder prints dead_min_ns} -body {
    run_post [post_folder no_log $all_raws "Circuit: deadtime\n"]
} -returnCodes error -match glob -result {dead_raw: no file in */post_no_log prints dead_min_ns}

test raw-post-two-logs {two files print dead_min_ns} -body {
    set folder [post_folder two_logs $all_raws $hand_log]
    spice::write [file join $folder other.log] $hand_log
    run_post $folder
} -returnCodes error -match glob -result {dead_raw: several files in * print dead_min_ns: */other.log, */run.log}

test raw-post-no-supply {SIGNOFF_VDD is not a number} -body {
    run_post [post_folder no_supply $all_raws $hand_log] 1.8V
} -returnCodes error -result {dead_raw: SIGNOFF_VDD is 1.8V, not a positive number}

# QUENCH POST SCRIPT
test raw-quench-run {the quench deck runs and writes quench.raw} -body {
    run_case raw_quench
    file exists [file join $runs raw_quench quench.raw]
} -result 1

# A run folder as signoff leaves it after the quench bench, with the raw file of the quench deck and a log.
proc quench_folder {name log} {
    global runs
    run_folder post_quench_$name [list [file join $runs raw_quench quench.raw] quench.raw] $log
}

proc run_quench {folder {vdd 1.8}} {
    run_script quench_raw [list SIGNOFF_DIR $folder SIGNOFF_VDD $vdd]
}

set quench_log [spice::slurp [file join $cases raw_quench.txt]]

test raw-quench-hand {OUT crosses half the supply 300 ps after the trigger, as the log prints} -body {
    set figures [run_quench [quench_folder hand $quench_log]]
    list [dict keys $figures] [near [dict get $figures detect_raw_ps] 300 1e-6] \
        [dict get $figures detect_raw_difference_ps]
} -result {{detect_raw_ps detect_raw_difference_ps} 1 0.0000}

# The limit is 1 ps, so the late log is just outside it and the early one inside.
foreach {name difference} {late 1.5000 early 0.8000} {
    test raw-quench-$name "the log prints detect_ps $difference ps $name of the raw file" -body {
        set log [spice::slurp [file join $cases raw_quench_$name.txt]]
        dict get [run_quench [quench_folder $name $log]] detect_raw_difference_ps
    } -result $difference
}

test raw-quench-not-at-rest {the pixel was not at rest, so the window is read} -body {
    set log [regsub -line {^rest = .*$} $quench_log "rest = 0.0000000000e+00"]
    dict get [run_quench [quench_folder not_at_rest $log]] detect_raw_ps
} -result 5000

test raw-quench-no-rise {OUT never reaches half a 5 V supply, so the window is read} -body {
    dict get [run_quench [quench_folder no_rise $quench_log] 5] detect_raw_ps
} -result 5000

test raw-quench-past-window {a window of 250 ps closes before the crossing at 300 ps} -body {
    set log [regsub -line {^window = .*$} $quench_log "window = 2.5000000000e+02"]
    dict get [run_quench [quench_folder past_window $log]] detect_raw_ps
} -result 250

test raw-quench-before-trigger {a rise before a trigger at 2 ns is passed over} -body {
    set log [regsub -line {^trigger_ns = .*$} $quench_log "trigger_ns = 2.0000000000e+00"]
    dict get [run_quench [quench_folder before_trigger $log]] detect_raw_ps
} -result 5000

test raw-quench-missing-raw {the folder holds no quench.raw} -body {
    set folder [quench_folder missing_raw $quench_log]
    file delete [file join $folder quench.raw]
    run_quench $folder
} -returnCodes error -match glob -result {quench_raw: raw: no raw file */post_quench_missing_raw/quench.raw}

test raw-quench-truncated-raw {quench.raw is cut short} -body {
    set folder [quench_folder truncated_raw $quench_log]
    truncate [file join $folder quench.raw]
    run_quench $folder
} -returnCodes error -match glob -result {quench_raw: raw: quench.raw plot 1 is truncated: *}

test raw-quench-missing-trigger {the log prints no trigger_ns} -body {
    run_quench [quench_folder missing_trigger [regsub -line {^trigger_ns = .*$} $quench_log ""]]
} -returnCodes error -result {quench_raw: run.log prints no trigger_ns}

test raw-quench-rest-half {the log prints rest as neither 0 nor 1} -body {
    run_quench [quench_folder rest_half [regsub -line {^rest = .*$} $quench_log "rest = 0.5"]]
} -returnCodes error -result {quench_raw: run.log prints rest as 0.5, not 0 or 1}

test raw-quench-detect-word {the log prints detect_ps as a word} -body {
    run_quench [quench_folder detect_word [regsub -line {^detect_ps = .*$} $quench_log "detect_ps = window"]]
} -returnCodes error -result {quench_raw: run.log prints detect_ps as window, not a number}

test raw-quench-no-folder {SIGNOFF_DIR is not set} -body {
    run_script quench_raw {SIGNOFF_VDD 1.8}
} -returnCodes error -result {quench_raw: SIGNOFF_DIR is not set}

test raw-quench-no-log {the folder holds quench.raw and no log} -body {
    set folder [quench_folder no_log $quench_log]
    file delete [file join $folder run.log]
    run_quench $folder
} -returnCodes error -match glob -result {quench_raw: no file in */post_quench_no_log prints detect_ps}

cleanupTests

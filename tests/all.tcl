package require Tcl 8.6
package require tcltest

set folder [file dirname [file normalize [info script]]]
set library [file join [file dirname $folder] vanq]
set problems {}

# ARGUMENTS
# Words starting with a dash go to tcltest::configure with their value (-match, -skip, -verbose), the rest name test files.
set options {}
set files {}
for {set index 0} {$index < $argc} {incr index} {
    set word [lindex $argv $index]
    if {[string index $word 0] eq "-"} {
        lappend options $word [lindex $argv [incr index]]
    } else {
        lappend files $word
    }
}
if {![llength $files]} {
    set files [lsort [glob -nocomplain -directory $folder *.test]]
    if {![llength $files]} { lappend problems "no test files in $folder" }
}

# MISSES
set misses_file [file join $folder misses]
if {![file exists $misses_file]} {
    set channel [open $misses_file w]
    puts $channel "# test name, then the reason it fails"
    close $channel
}
set misses [dict create]
set channel [open $misses_file]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} { continue }
    regexp {^(\S+)\s*(.*)$} $line - name reason
    if {$reason eq ""} { lappend problems "tests/misses line $number: $name has no reason" }
    dict set misses $name $reason
}
close $channel

# TEST FILES
# Each file runs in an interpreter of its own, with tcltest::test wrapped to note every top-level result by name.
set counting {
    namespace eval ::tcltest {
        variable passes {}
        variable failures {}
        rename test PlainTest
        proc test {name args} {
            variable numTests
            variable passes
            variable failures
            set passed $numTests(Passed)
            set failed $numTests(Failed)
            uplevel 1 [list ::tcltest::PlainTest $name {*}$args]
            if {$numTests(Passed) > $passed} { lappend passes $name }
            if {$numTests(Failed) > $failed} { lappend failures $name }
        }
    }
}

proc refuse_exit {args} {
    error "a test file called exit"
}

set passes {}
set failures {}
foreach file $files {
    if {![file isfile $file]} {
        lappend problems "$file: no such test file"
        continue
    }
    if {![file readable $file]} {
        lappend problems "$file: not readable"
        continue
    }
    set child [interp create]
    $child eval { rename exit {} }
    interp alias $child exit {} refuse_exit
    $child eval [list set ::argv {}]
    $child eval [list set ::argc 0]
    $child eval [list lappend ::auto_path $library]
    if {[catch {
        $child eval { package require tcltest }
        $child eval [list ::tcltest::configure {*}$options]
        $child eval $counting
        $child eval [list source $file]
    } problem]} {
        lappend problems "[file tail $file]: $problem"
    }
    catch {
        lappend passes {*}[$child eval { set ::tcltest::passes }]
        lappend failures {*}[$child eval { set ::tcltest::failures }]
    }
    interp delete $child
}

# REPORT
puts ""
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "miss: $name, [dict get $misses $name]"
    } else {
        lappend problems "$name failed and is not in tests/misses"
    }
}
foreach name $passes {
    if {[dict exists $misses $name]} { puts "note: $name is in tests/misses but passed" }
}
if {![llength $passes] && ![llength $failures]} { lappend problems "no test ran" }
foreach problem $problems { puts "ERROR: $problem" }
puts "[llength $passes] passed, [llength $failures] failed"
exit [expr {[llength $problems] ? 1 : 0}]

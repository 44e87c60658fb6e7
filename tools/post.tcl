source [file join [file dirname [file normalize [info script]]] raw.tcl]

# Helpers of the post scripts, which signoff runs in each run folder after the deck.
namespace eval post {
    variable name post
}

proc post::fail {message} {
    variable name
    puts stderr "$name: $message"
    exit 1
}

# The deck's log is the one file in the run folder that prints the marker figure. Decks, netlists and raw
# files are passed over, because a deck can hold the same words in an echo line.
proc post::find_log {folder marker} {
    set logs {}
    foreach file [lsort [glob -nocomplain -types f -directory $folder *]] {
        if {[file extension $file] in {.raw .sp .spice .cir .lib .inc}} { continue }
        if {[catch {open $file} channel]} { fail "cannot open $file: $channel" }
        set text [read $channel]
        close $channel
        if {[regexp -line "^\[ \t\]*$marker\[ \t\]*=\[ \t\]*\\S" $text]} { lappend logs $file $text }
    }
    if {![llength $logs]} { fail "no file in $folder prints $marker" }
    if {[llength $logs] > 2} {
        fail "several files in $folder print $marker: [join [dict keys $logs] {, }]"
    }
    return $logs
}

proc post::figure {log text name} {
    set pattern [string map [list NAME $name] {^[ \t]*NAME[ \t]*=[ \t]*(\S+)(?:[ \t].*)?$}]
    set lines [regexp -all -inline -line $pattern $text]
    if {![llength $lines]} { fail "[file tail $log] prints no $name" }
    if {[llength $lines] > 2} { fail "[file tail $log] prints $name more than once" }
    set value [lindex $lines 1]
    if {![regexp $raw::number $value]} {
        fail "[file tail $log] prints $name as $value, not a number"
    }
    return $value
}

# The run folder and the supply from the environment that signoff sets.
proc post::environment {} {
    foreach variable {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} { fail "$variable is not set" }
    }
    set folder $::env(SIGNOFF_DIR)
    set vdd $::env(SIGNOFF_VDD)
    if {![file isdirectory $folder]} { fail "no run folder $folder" }
    if {![string is double -strict $vdd] || !($vdd > 0)} { fail "SIGNOFF_VDD is $vdd, not a positive number" }
    list $folder $vdd
}

# The one transient plot of a raw file, with its time and one vector.
proc post::waveform {file vector} {
    set plot [raw::read_one $file]
    if {[dict get $plot complex]} { fail "[file tail $file] holds a complex plot, not a transient" }
    list [raw::vector $plot time] [raw::vector $plot $vector]
}

#!/usr/bin/env tclsh
lassign $argv kit cell folder
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root vanq]
package require vanq
vanq::kit $kit

file mkdir $folder
set folder [file normalize $folder]
set script [file join $folder $cell.tcl]
set channel [open $script w]
puts $channel [string map [list @ROOT@ $root @KIT@ $kit @CELL@ $cell @FOLDER@ $folder] {
crashbackups stop
drc off
if {[catch {
    lappend auto_path [file join {@ROOT@} vanq]
    package require vanq
    vanq::kit @KIT@
    cellname create @CELL@
    load @CELL@
    source [file join {@ROOT@} cells @CELL@ layout.tcl]
    select top cell
    gds write [file join {@FOLDER@} @CELL@.gds]
    save [file join {@FOLDER@} @CELL@.mag]
} problem]} {
    puts "BUILD FAILED: $problem"
    puts $::errorInfo
    quit -noprompt
}
puts "BUILD DONE"
quit -noprompt
}]
close $channel

set log [file join $folder $cell.log]
catch {exec magic -dnull -noconsole -rcfile [vanq::magicrc] $script < /dev/null > $log 2>@1}
set channel [open $log]
set text [read $channel]
close $channel
if {![regexp -line {^BUILD DONE$} $text]} {
    puts stderr "build of $cell on $kit failed; see $log"
    regexp -line {^BUILD FAILED: .*$} $text line
    if {[info exists line]} { puts stderr $line }
    exit 1
}

namespace eval spice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable script [file normalize [info script]]
    variable kits {sky130 sky130 sg13g2 ihp-sg13g2}
}

proc spice::pdk_root {} {
    if {[info exists ::env(PDK_ROOT)] && $::env(PDK_ROOT) ne ""} { return $::env(PDK_ROOT) }
    return /opt/pdk
}

proc spice::known {kit} {
    variable kits
    if {![dict exists $kits $kit]} {
        error "spice: unknown kit '$kit'; the kits are [join [dict keys $kits] {, }]"
    }
}

# CORNERS
# The corners are read from the locked limits, so the tests and the sizing run where signoff does.
proc spice::corners {kit {file ""}} {
    variable root
    variable kits
    known $kit
    if {$file eq ""} { set file [file join $root signoff aqr_$kit.limits.toml] }
    if {![file readable $file]} { error "spice: no limits file $file" }
    set channel [open $file]
    set text [read $channel]
    close $channel

    set corners {}
    set inside 0
    set current {}
    set declared ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {\s+#.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[string index $line 0] eq "\["} {
            if {$inside} { lappend corners $current }
            set inside [expr {$line eq {[[corner]]}}]
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line - key value]} {
            error "spice: [file tail $file] line $number cannot be read: $line"
        }
        if {!$inside} {
            if {$key eq "kit"} { set declared [string trim $value {"}] }
            continue
        }
        if {[regexp {^"([^"]*)"$} $value - text]} {
            set value $text
        } elseif {![string is double -strict $value]} {
            error "spice: [file tail $file] line $number: $key is neither a number nor a string"
        }
        dict set current $key $value
    }
    if {$inside} { lappend corners $current }

    if {$declared ne [dict get $kits $kit]} {
        error "spice: [file tail $file] is for kit '$declared', not $kit"
    }
    if {![llength $corners]} { error "spice: [file tail $file] has no corner" }
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} { error "spice: a corner in [file tail $file] has no $key" }
        }
    }
    return $corners
}

proc spice::corner {kit name} {
    foreach corner [corners $kit] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "spice: kit $kit has no corner $name"
}

# MODEL HEADERS
proc spice::models {kit corner} {
    known $kit
    set pdk [pdk_root]
    set process [dict get $corner process]
    if {$kit eq "sg13g2"} {
        set folder $pdk/ihp-sg13g2/libs.tech/ngspice/models
        set lines {}
        foreach {file section} [list \
            MOSlv mos_$process \
            RES res_[dict_or $corner res typ] \
            CAP cap_[dict_or $corner cap typ] \
            HBT hbt_[dict_or $corner hbt typ] \
            DIO dio_[expr {$process in {ss ff} ? $process : "tt"}]] {
            lappend lines ".lib $folder/corner$file.lib $section"
        }
        return $lines
    }

    # The combined library is the kit's continuous model set. It pairs its passive corners with typical
    # transistors, so the section's own files are listed and the resistor and capacitor files are swapped.
    set folder $pdk/sky130A/libs.tech/combined
    set file $folder/sky130.lib.spice
    set channel [open $file]
    set text [read $channel]
    close $channel
    set resistor [dict_or $corner res nom]
    set capacitor [dict_or $corner cap nom]
    set swaps [list res_nom res_$resistor cap_nom cap_$capacitor \
        res_typical__cap_typical res_[expr {$resistor eq "nom" ? "typical" : $resistor}]__cap_[expr {$capacitor eq "nom" ? "typical" : $capacitor}]]
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^\.lib\s+(\S+)$} $line - section]} {
            set inside [expr {$section eq $process}]
            incr found $inside
            continue
        }
        if {[string match .endl* $line]} { set inside 0 }
        if {!$inside} { continue }
        if {[regexp {^\.include\s+"?([^"\s]+)"?} $line - name]} {
            set name [string map $swaps $name]
            if {![file exists $folder/$name]} { error "spice: kit file $folder/$name is missing" }
            lappend lines ".include \"$folder/$name\""
        } elseif {[string match .param* $line]} {
            lappend lines $line
        }
    }
    if {!$found} { error "spice: sky130.lib.spice has no section $process" }
    return $lines
}

proc spice::dict_or {values key default} {
    if {[dict exists $values $key]} { return [dict get $values $key] }
    return $default
}

proc spice::header {kit corner} {
    set lines [models $kit $corner]
    lappend lines ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"
    join $lines \n
}

# The kit's compact models that ngspice loads before it reads a netlist.
proc spice::init {kit} {
    known $kit
    set lines {"set num_threads=1" "set ngbehavior=hsa"}
    if {$kit eq "sg13g2"} {
        foreach name {psp103 psp103_nqs r3_cmc mosvar} {
            lappend lines "osdi [pdk_root]/ihp-sg13g2/libs.tech/ngspice/osdi/$name.osdi"
        }
    }
    join $lines \n
}

# RUNS
# Each run has a folder of its own with its .spiceinit, so runs never share state.
proc spice::run {kit folder name body} {
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set log [file join $folder $name.log]
    write [file join $folder .spiceinit] [init $kit]\n
    write $deck $body
    file delete $log
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b [file tail $deck] -o [file tail $log] < /dev/null 2>@1} output]
    cd $here
    set output [string trim $output]
    if {![file exists $log]} { error "spice: ngspice wrote no log for $name: $output" }
    set text [slurp $log]
    # The echoed title and the printed figures are left out of the search, so their words cannot fail a run.
    set problems {}
    foreach line [split $text \n] {
        if {[string match "Circuit: *" $line] || [regexp {^\s*\w+\s*=\s*[-+0-9.eE]+\s*$} $line]} { continue }
        if {[regexp -nocase {error|fatal|no such vector|not found|cannot|failed|singular|timestep too small} $line]} {
            lappend problems $line
        }
    }
    if {$failed || [llength $problems]} {
        set first [lindex [concat $problems [list $output]] 0]
        error "spice: $name failed in $folder: $first"
    }
    return $text
}

# Figures are the "name = value" lines that a deck prints.
proc spice::figures {text} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+)\s*$} $line - key value]
                && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

proc spice::figure {values name} {
    if {![dict exists $values $name]} { error "spice: the run printed no figure $name" }
    dict get $values $name
}

proc spice::write {file text} {
    set channel [open $file w]
    puts -nonewline $channel $text
    close $channel
}

proc spice::slurp {file} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    return $text
}

# POOL
# Each job {key folder command ?input?} runs as a process started in folder, at most limit at once, with input on
# its standard input or else /dev/null. The outcome of a key is a dict of code (the exit code, "killed by SIGNAL" or
# "failed: MESSAGE"), text (what it printed on both streams) and seconds. done, when given, is called with the key
# and the outcome as each job ends.
proc spice::pool {jobs {limit 8} {done {}}} {
    variable waiting $jobs
    variable running 0
    variable most $limit
    variable report $done
    variable outcomes [dict create]
    variable finished 0
    launch
    if {!$finished} { vwait [namespace current]::finished }
    return $outcomes
}

proc spice::launch {} {
    variable waiting
    variable running
    variable most
    variable outcomes
    while {$running < $most && [llength $waiting]} {
        set waiting [lassign $waiting job]
        if {[catch {start {*}$job} problem]} {
            dict set outcomes [lindex $job 0] [dict create code "failed: $problem" text "" seconds 0]
        }
    }
    if {!$running && ![llength $waiting]} { variable finished 1 }
}

proc spice::start {key folder command {input ""}} {
    variable running
    variable collected
    variable started
    set here [pwd]
    cd $folder
    try {
        if {$input eq ""} {
            set channel [open |[list {*}$command < /dev/null 2>@1] r]
        } else {
            set channel [open |[list {*}$command 2>@1] r+]
            puts -nonewline $channel $input
            chan close $channel write
        }
    } finally {
        cd $here
    }
    chan configure $channel -blocking 0
    set collected($key) ""
    set started($key) [clock milliseconds]
    chan event $channel readable [list [namespace current]::collect $channel $key]
    incr running
}

proc spice::collect {channel key} {
    variable collected
    variable started
    variable outcomes
    variable running
    variable report
    append collected($key) [read $channel]
    if {![eof $channel]} { return }
    chan configure $channel -blocking 1
    set code 0
    if {[catch {close $channel} problem options]} {
        set status [dict get $options -errorcode]
        switch [lindex $status 0] {
            CHILDSTATUS { set code [lindex $status 2] }
            CHILDKILLED { set code "killed by [lindex $status 2]" }
            default { set code "failed: $problem" }
        }
    }
    set seconds [expr {([clock milliseconds] - $started($key)) / 1000.0}]
    set outcome [dict create code $code text $collected($key) seconds $seconds]
    unset collected($key) started($key)
    dict set outcomes $key $outcome
    if {$report ne ""} { {*}$report $key $outcome }
    incr running -1
    launch
}

# BATCHES
# Each job {key kit folder name body} runs in a tclsh of its own through this file's job mode, at most limit at
# once, and ngspice keeps one thread in each. The outcome of a key is {ok LOG} or {error MESSAGE}.
proc spice::batch {jobs {limit 8}} {
    variable script
    set commands {}
    foreach job $jobs {
        lassign $job key kit folder name body
        file delete -force $folder
        lappend commands [list $key [pwd] [list [info nameofexecutable] $script job $kit $folder $name] $body]
    }
    set outcomes [dict create]
    dict for {key outcome} [pool $commands $limit] {
        set text [string trim [dict get $outcome text]]
        if {[dict get $outcome code] ne "0"} {
            dict set outcomes $key [list error "job stopped ([dict get $outcome code]): $text"]
        } elseif {[catch {llength $text} count] || $count != 2 || [lindex $text 0] ni {ok error}} {
            dict set outcomes $key [list error "job printed no outcome: $text"]
        } else {
            dict set outcomes $key $text
        }
    }
    return $outcomes
}

if {[info exists argv0] && [file normalize $argv0] eq $spice::script && [lindex $argv 0] eq "job"} {
    lassign $argv - kit folder name
    if {[catch {spice::run $kit $folder $name [read stdin]} result]} {
        puts [list error $result]
    } else {
        puts [list ok $result]
    }
}

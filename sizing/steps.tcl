#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]
package require sha256

namespace eval steps {
    variable runs [file join $sizing::root build steps]
    variable tolerance 2.0           ;# percent of the reference's magnitude
    variable pace 2e-12              ;# the reference's step over the paced spans
    variable least 2e-12             ;# no reference step is finer
    variable share 10                ;# the reference divides every other step by this
    variable jobs 2
    variable kits {sky130 sg13g2}
    variable inputs {benches/*.sp benches/modes.tcl benches/*/settings.spice cells/aqr_pixel/*.spice models/*.spice
        signoff/aqr_*.toml sizing/steps.tcl tools/grid.tcl tools/raw.tcl tools/spice.tcl tools/post.tcl
        tools/dead_raw.tcl tools/quench_raw.tcl}

    # CASES
    # Kit, bench, the worst corner of its row, the row's conditions and the figure.
    variable cases {
        {sky130 quench slow_cold {ve=0.9} quench_ps}
        {sky130 quench slow_cold {ve=0.9 spad_series=2000} quench_ps}
        {sky130 quench slow_cold {ve=1.0 spad_series=2000} quench_ps}
        {sky130 quench slow_cold {ve=0.9 spad_series=2000} detect_ps}
        {sky130 recharge slow_cold {ve=0.9} recharge_ps}
        {sky130 recharge slow_cold {ve=1.0} recharge_ps}
        {sky130 recharge slow_cold {ve=0.9 spad_series=2000} recharge_ps}
        {sky130 deadtime slow_cold {ve=0.9} dead_min_ns}
        {sky130 deadtime slow_cold {ve=0.9} dead_30_second_ns}
        {sky130 deadtime fast_hot {ve=0.9} dead_max_ns}
        {sky130 deadtime fast_hot {ve=1.0} dead_max_ns}
        {sky130 deadmc tt {} dead_ns}
        {sky130 deadmc tt {} width_ns}
        {sky130 settings tt {} dead_30_ns}
        {sky130 settings tt {} dead_300_ns}
        {sky130 energy fast_hot {ve=0.9} event_pj}
        {sky130 energy fast_hot {ve=0.9} event_long_pj}
        {sky130 leak fast_hot {} static_na}
        {sky130 modes slow_cold {ve=0.9} late_quench_ps}
        {sky130 modes slow_cold {ve=0.9} reset_ns}
        {sg13g2 quench slow_cold {ve=0.9} quench_ps}
        {sg13g2 quench slow_cold {ve=0.9 spad_series=2000} quench_ps}
        {sg13g2 quench slow_cold {ve=0.9 spad_series=2000} detect_ps}
        {sg13g2 recharge slow_cold {ve=0.9} recharge_ps}
        {sg13g2 recharge slow_cold {ve=1.0} recharge_ps}
        {sg13g2 recharge slow_cold {ve=0.9 spad_series=2000} recharge_ps}
        {sg13g2 deadtime slow_hot {ve=1.0} dead_min_ns}
        {sg13g2 deadtime slow_hot {ve=1.0} dead_30_second_ns}
        {sg13g2 deadtime fast_hot {ve=0.9} dead_max_ns}
        {sg13g2 deadmc tt {} dead_ns}
        {sg13g2 deadmc tt {} width_ns}
        {sg13g2 energy fast_hot {ve=0.9} event_pj}
        {sg13g2 energy fast_cold {ve=0.9} event_long_pj}
        {sg13g2 energy fast_cold {ve=1.0} event_long_pj}
        {sg13g2 leak fast_hot {} static_na}
        {sg13g2 modes slow_cold {ve=0.9} late_quench_ps}
        {sg13g2 modes slow_cold {ve=0.9} reset_ns}
        {sg13g2 modes slow_hot {ve=0.9} late_quench_ps}
    }

    # FIRING FIGURES
    variable firings {
        quench {fired}
        recharge {fired}
        deadtime {fired_min fired_max fired_30}
        deadmc {fired}
        settings {fired_30 fired_40 fired_300}
        energy {fired fired_long}
        leak {fired}
        modes {stuck}
    }
    variable silent {leak}           ;# the trigger lies beyond the run, so it never fires
    variable slowest {modes deadtime energy recharge settings deadmc leak quench}
}

proc steps::relative {file {root ""}} {
    if {$root eq ""} { set root $sizing::root }
    file join {*}[lrange [file split $file] [llength [file split $root]] end]
}

# INPUTS
proc steps::input_files {{root ""}} {
    variable inputs
    if {$root eq ""} { set root $sizing::root }
    set files {}
    foreach pattern $inputs {
        set found [glob -nocomplain -directory $root -types f $pattern]
        if {![llength $found]} { error "steps: no input file matches $pattern in $root" }
        lappend files {*}$found
    }
    lsort -unique $files
}

# Each file adds its path and its length ahead of its bytes, so a renamed or split file changes the sum too.
proc steps::checksum {{root ""}} {
    if {$root eq ""} { set root $sizing::root }
    set data ""
    foreach file [input_files $root] {
        set channel [open $file rb]
        set bytes [read $channel]
        close $channel
        append data [relative $file $root] \n [string length $bytes] \n $bytes
    }
    sha2::sha256 -hex $data
}

# REFERENCE COPIES
proc steps::seconds {text file} {
    if {[catch {sizing::spice_number $text} value]} { error "steps: [relative $file]: $value" }
    return $value
}

proc steps::picoseconds {value} { format %gp [expr {$value * 1e12}] }

proc steps::finer {value} {
    variable share
    variable least
    expr {max($value / $share, $least)}
}

# The value on the one line that matches, or an error that names the file.
proc steps::only {text pattern file what} {
    set count [regexp -all -line -- $pattern $text]
    if {$count != 1} { error "steps: [relative $file] has $count lines $what, not exactly one" }
    regexp -line -- $pattern $text - value
    return $value
}

proc steps::deck_reference {text file} {
    variable pace
    set pace_line {^\.param pace=(\S+)[ \t]*$}
    set coarse_line {^\.param coarse=(\S+)[ \t]*$}
    seconds [only $text $pace_line $file ".param pace=VALUE"] $file
    set coarse [seconds [only $text $coarse_line $file ".param coarse=VALUE"] $file]
    regsub -line -- $pace_line $text ".param pace=[picoseconds $pace]" text
    regsub -line -- $coarse_line $text ".param coarse=[picoseconds [finer $coarse]]" text
    return $text
}

# Every line of the settings block of modes.tcl names one setting with exactly one maximum_step.
proc steps::modes_reference {text file} {
    variable pace
    set pace_line {^set pace_step (\S+)[ \t]*$}
    set plateau_line {^set plateau_step (\S+)[ \t]*$}
    foreach line [list $pace_line $plateau_line] name {pace_step plateau_step} {
        set value [only $text $line $file "set $name VALUE"]
        if {![string is double -strict $value] || $value <= 0} { error "steps: [relative $file]: $name is '$value', not a time in s" }
        dict set values $name $value
    }
    regsub -line -- $pace_line $text "set pace_step [format %g [expr {$pace * 1e12}]]e-12" text
    regsub -line -- $plateau_line $text \
        "set plateau_step [format %g [expr {[finer [dict get $values plateau_step]] * 1e12}]]e-12" text

    set lines [split $text \n]
    set starts [lsearch -all -exact $lines "set settings \{"]
    if {[llength $starts] != 1} { error "steps: [relative $file] has [llength $starts] lines 'set settings \{', not exactly one" }
    set start [lindex $starts 0]
    set end [lsearch -exact -start $start $lines "\}"]
    if {$end < 0} { error "steps: [relative $file]: the settings block has no closing line" }
    if {$end == $start + 1} { error "steps: [relative $file]: the settings block is empty" }
    for {set index [expr {$start + 1}]} {$index < $end} {incr index} {
        set line [lindex $lines $index]
        set pattern {\mmaximum_step\s+([^\s\}]+)}
        set count [regexp -all -- $pattern $line]
        if {$count != 1} { error "steps: [relative $file]: settings line '[string trim $line]' has $count maximum_step, not exactly one" }
        regexp -- $pattern $line - value
        set step [picoseconds [finer [seconds $value $file]]]
        regsub -- $pattern $line "maximum_step $step" line
        lset lines $index $line
    }
    join $lines \n
}

# The bench's own file in a copy of the project, made into the reference.
proc steps::make_reference {folder bench} {
    if {$bench eq "modes"} {
        set file [file join $folder benches modes.tcl]
        set command steps::modes_reference
    } else {
        set file [file join $folder benches $bench.sp]
        set command steps::deck_reference
    }
    set shown [file join $sizing::root [file join {*}[lrange [file split $file] [llength [file split $folder]] end]]]
    if {![file readable $file]} { error "steps: no file [relative $shown]" }
    spice::write $file [$command [spice::slurp $file] $shown]
}

# Everything of the project but .git and build.
proc steps::copy {folder} {
    file delete -force $folder
    file mkdir $folder
    foreach name [glob -nocomplain -tails -directory $sizing::root * .*] {
        if {$name in {. .. .git build}} { continue }
        file copy [file join $sizing::root $name] [file join $folder $name]
    }
}

# RUNS
# A run is one bench at one corner and conditions. Cases with the same run share it.
proc steps::run_name {case} {
    lassign $case kit bench corner at
    join [list $kit $bench $corner {*}[string map {= ""} $at]] _
}

# --samples 0 leaves the mismatch row of deadmc out, so every bench runs once, without mismatch.
proc steps::command {case} {
    lassign $case kit bench corner at
    set command [list signoff sim signoff/aqr_$kit.toml $bench --schematic --corner $corner]
    foreach pair $at { lappend command --at $pair }
    lappend command --samples 0 -j 1
}

proc steps::cases_of {chosen_kits} {
    variable cases
    set chosen {}
    foreach case $cases {
        if {[lindex $case 0] in $chosen_kits} { lappend chosen $case }
    }
    return $chosen
}

# Every copy is made before the first run, so a file without its step lines stops the check at once.
# The slowest benches start first, each with its reference ahead of its committed run.
proc steps::prepare {cases} {
    variable runs
    variable slowest
    set jobs {}
    set ranked [lmap case $cases { list [lsearch -exact $slowest [lindex $case 1]] $case }]
    foreach pair [lsort -integer -index 0 $ranked] {
        set case [lindex $pair 1]
        set name [run_name $case]
        if {[dict exists $jobs [list $name committed]]} { continue }
        foreach variant {reference committed} {
            set folder [file join $runs $name $variant]
            copy $folder
            if {$variant eq "reference"} { make_reference $folder [lindex $case 1] }
            dict set jobs [list $name $variant] [dict create folder $folder command [command $case]]
        }
    }
    return $jobs
}

# At most limit runs at once, each signoff sim on one core. The outcome of a run is its exit code, its output and
# its time in s.
proc steps::run_all {jobs limit} {
    set commands [lmap {key job} $jobs { list $key [dict get $job folder] [dict get $job command] }]
    spice::pool $commands $limit [namespace current]::progress
}

proc steps::progress {key outcome} {
    puts stderr [format "steps: %s %s, exit %s, %.1f s" {*}$key [dict get $outcome code] [dict get $outcome seconds]]
}

# OUTPUT OF SIGNOFF SIM
# A run's line is "BENCH CORNER CONDITIONS: name=value, ...", where a value is a number, none for a failed
# measure, or least..greatest for a name printed more than once. Past 30 names signoff ends it with "and N more".
# A row whose own conditions add a sweep prints more lines, and the case's line is the one with exactly its
# conditions.
proc steps::figures {text bench corner {at {}}} {
    set wanted [conditions $at]
    set found {}
    foreach line [split $text \n] {
        set colon [string first ": " $line]
        if {$colon < 0} { continue }
        set head [split [string range $line 0 [expr {$colon - 1}]] " "]
        if {[lrange $head 0 1] ne [list $bench $corner]} { continue }
        if {[catch {conditions [lrange $head 2 end]} given] || ![same $given $wanted]} { continue }
        lappend found [string range $line [expr {$colon + 2}] end]
    }
    set where [string trim "$bench at $corner $at"]
    if {![llength $found]} { error "signoff sim printed no line for $where" }
    if {[llength $found] > 1} { error "signoff sim printed [llength $found] lines for $where, not one" }
    set rest [lindex $found 0]
    regsub {^(.*\S) and \d+ more$} $rest {\1} rest
    set number {[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?}
    set values [dict create]
    foreach word [split $rest ,] {
        set word [string trim $word]
        if {![regexp "^(\[A-Za-z_\]\\w*)=(none|$number|$number\\.\\.$number.*)\$" $word - name value]} {
            error "signoff sim printed a line that cannot be read: [string range [regsub {; see .*$} $rest ""] 0 159]"
        }
        dict set values $name $value
    }
    return $values
}

# Conditions as a dict of name and value, from words name=value.
proc steps::conditions {words} {
    set values [dict create]
    foreach word $words {
        if {![regexp {^(\w+)=(\S+)$} $word - name value]} { error "not a condition: $word" }
        dict set values $name $value
    }
    return $values
}

# Two sets of conditions are the same when they name the same parameters at equal values (2000 and 2000.0).
proc steps::same {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} { return 0 }
    dict for {name value} $first {
        set other [dict get $second $name]
        if {[string is double -strict $value] && [string is double -strict $other]} {
            if {$value != $other} { return 0 }
        } elseif {$value ne $other} {
            return 0
        }
    }
    return 1
}

# VERDICT
# A figure of a run as a number, or the reason it is none.
proc steps::value {figures name variant} {
    if {![dict exists $figures $name]} { return [list "" "the $variant run printed no $name"] }
    set value [dict get $figures $name]
    if {$value eq "none"} { return [list "" "the $variant run's $name is none"] }
    if {![string is double -strict $value]} { return [list "" "the $variant run's $name is '$value', not one number"] }
    list $value ""
}

# Both runs' figures, as dicts of name and value, judged. The result holds the difference in percent of the
# reference's magnitude (empty without both figures), the firing text, pass (0 or 1) and the reasons it failed.
proc steps::judge {bench figure committed reference} {
    variable tolerance
    variable firings
    variable silent
    if {![dict exists $firings $bench]} { error "steps: no firing figure is known for the bench $bench" }
    set reasons {}
    set numbers {}
    foreach variant {committed reference} {
        lassign [value [set $variant] $figure $variant] number problem
        if {$problem ne ""} { lappend reasons $problem }
        lappend numbers $number
    }
    lassign $numbers first second
    set difference ""
    if {$first ne "" && $second ne ""} {
        if {$second == 0} {
            if {$first != 0} { lappend reasons "the reference $figure is 0" } else { set difference 0.0 }
        } else {
            set difference [expr {100.0 * ($first - $second) / abs($second)}]
            if {abs($difference) > $tolerance} {
                lappend reasons [format "%s differs from the reference by %.2f %%, more than %g %%" $figure $difference $tolerance]
            }
        }
    }

    set words {}
    foreach name [dict get $firings $bench] {
        set pair {}
        foreach variant {committed reference} {
            lassign [value [set $variant] $name $variant] fire problem
            if {$problem eq "" && $fire ni {0 1}} { set problem "the $variant run's $name is $fire, not 0 or 1" }
            if {$problem ne ""} {
                lappend reasons $problem
                set fire -
            }
            lappend pair $fire
        }
        lassign $pair first second
        lappend words "$name $first/$second"
        if {"-" in $pair} { continue }
        if {$first != $second} {
            lappend reasons "$name is $first as committed and $second in the reference"
        } elseif {$bench in $silent && $first != 0} {
            lappend reasons "$name is 1, but the $bench trigger lies beyond the run"
        }
    }
    dict create difference $difference firing [join $words {, }] pass [expr {![llength $reasons]}] reasons $reasons
}

# The verdict of every row that signoff sim judged, as met, missed, measured or not measured.
proc steps::verdicts {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (met|missed|measured|not measured)( on the schematic)?: } $line - row status]} {
            dict set found $row $status
        }
    }
    return $found
}

# A difference as written in the table, where a difference that rounds to zero is 0.00, never -0.00.
proc steps::percent {difference} {
    if {$difference eq ""} { return - }
    set text [format %.2f $difference]
    if {$text == 0} { return 0.00 }
    return $text
}

# The row of a case from the outcomes of its two runs.
# signoff sim exits 1 when a row misses, and --at sets the conditions of every row of the bench, so a row can
# miss only because it is judged at conditions it does not name. An exit of 1 with a readable run line and a
# missed row is therefore no failure by itself. The rows' verdicts are compared between the runs instead.
proc steps::result {case outcomes} {
    lassign $case kit bench corner at figure
    set name [run_name $case]
    set reasons {}
    set notes {}
    set parsed 1
    foreach variant {committed reference} {
        set $variant {}
        set rows($variant) {}
        if {![dict exists $outcomes [list $name $variant]]} {
            lappend reasons "the $variant run did not run"
            set parsed 0
            continue
        }
        set outcome [dict get $outcomes [list $name $variant]]
        set code [dict get $outcome code]
        set text [dict get $outcome text]
        set rows($variant) [verdicts $text]
        set readable [expr {![catch {figures $text $bench $corner $at} values]}]
        if {$readable} {
            set $variant $values
        } else {
            lappend reasons "$variant: $values"
            set parsed 0
        }
        set missed [dict keys [dict filter $rows($variant) value missed]]
        if {$code ne "0" && $readable && !($code eq "1" && [llength $missed])} {
            set lines [lsearch -all -inline -regexp [split $text \n] {\S}]
            lappend reasons "the $variant run exited $code ([string range [lindex $lines end] 0 199])"
        }
    }
    if {$parsed} {
        foreach row [lsort -unique [concat [dict keys $rows(committed)] [dict keys $rows(reference)]]] {
            set pair [lmap variant {committed reference} {
                expr {[dict exists $rows($variant) $row] ? [dict get $rows($variant) $row] : "not printed"}
            }]
            lassign $pair first second
            if {$first ne $second} {
                lappend reasons "row $row is $first as committed and $second in the reference"
            } elseif {$first eq "missed"} {
                lappend notes $row
            }
        }
    }
    set verdict [judge $bench $figure $committed $reference]
    if {$parsed} { lappend reasons {*}[dict get $verdict reasons] }
    set shown {}
    foreach variant {committed reference} {
        lassign [value [set $variant] $figure $variant] number
        if {$number eq ""} { set number - }
        lappend shown $number
    }
    set difference [percent [dict get $verdict difference]]
    dict create kit $kit bench $bench corner $corner at $at figure $figure \
        committed [lindex $shown 0] reference [lindex $shown 1] difference $difference \
        firing [dict get $verdict firing] pass [expr {![llength $reasons]}] reasons $reasons notes $notes
}

# The checksum is that of the committed copies, so the block names the inputs the runs had, even when the
# project changes while they run. A change while the copies are made fails.
proc steps::measure {cases limit} {
    set before [checksum]
    set jobs [prepare $cases]
    set sums [lsort -unique [lmap {key job} $jobs {
        if {[lindex $key 1] ne "committed"} { continue }
        checksum [dict get $job folder]
    }]]
    if {[llength $sums] != 1 || $sums ne $before} { error "steps: the inputs changed while the copies were made" }
    set outcomes [run_all $jobs $limit]
    dict create checksum $before results [lmap case $cases { result $case $outcomes }]
}

# DOCUMENT
proc steps::header {} {
    list Kit Bench Corner At Figure Committed Reference {Difference, %} {Firing, committed/reference} Verdict
}

proc steps::row {result} {
    set verdict pass
    set notes [dict get $result notes]
    if {[llength $notes]} { append verdict ", with [expr {[llength $notes] > 1 ? "rows" : "row"}] [join $notes {, }] missed in both runs" }
    if {![dict get $result pass]} { set verdict "fail: [string map {| /} [join [dict get $result reasons] {; }]]" }
    set at [dict get $result at]
    list [dict get $result kit] [dict get $result bench] [dict get $result corner] [expr {$at eq "" ? "-" : $at}] \
        [dict get $result figure] [dict get $result committed] [dict get $result reference] [dict get $result difference] \
        [dict get $result firing] $verdict
}

proc steps::section {kit results command date minutes checksum} {
    set rows {}
    foreach result $results {
        if {[dict get $result kit] eq $kit} { lappend rows [row $result] }
    }
    join [list \
        "Made by `$command` on $date in $minutes min, generated by sizing/steps.tcl from runs of signoff sim on the schematic:" "" \
        [sizing::table [header] $rows] "" \
        "Checksum of the inputs (SHA-256): $checksum"] \n
}

proc steps::replace {text kit section} {
    sizing::block $text steps steps.tcl $kit $section doc/steps.md
}

# A kit's block read back: its checksum and its rows, each a dict under the names of row. Anything else in the
# block but blank lines, the first line, the table's header and the checksum fails.
proc steps::read_block {text kit} {
    set checksum ""
    set rows {}
    set number 0
    foreach line [sizing::block_lines $text steps steps.tcl $kit doc/steps.md] {
        incr number
        if {[string trim $line] eq "" || [string match "Made by `tclsh sizing/steps.tcl *" $line]} { continue }
        if {[regexp {^Checksum of the inputs \(SHA-256\): ([0-9a-f]{64})$} $line - sum]} {
            if {$checksum ne ""} { error "steps: the $kit block of doc/steps.md has two checksums" }
            set checksum $sum
            continue
        }
        if {$line eq "| [join [header] { | }] |" || $line eq "|[string repeat ---| [llength [header]]]"} { continue }
        if {[catch {parse_row $line $kit} row]} { error "steps: line $number of the $kit block of doc/steps.md cannot be read: $row" }
        lappend rows $row
    }
    if {$checksum eq ""} { error "steps: the $kit block of doc/steps.md has no checksum line" }
    if {![llength $rows]} { error "steps: the $kit block of doc/steps.md has no rows" }
    dict create checksum $checksum rows $rows
}

proc steps::parse_row {line kit} {
    if {![regexp {^\|(.*)\|$} $line - inner]} { error $line }
    set cells [lmap cell [split $inner |] { string trim $cell }]
    if {[llength $cells] != [llength [header]]} { error "[llength $cells] cells, not [llength [header]]: $line" }
    lassign $cells row_kit bench corner at figure committed reference difference firing verdict
    if {$row_kit ne $kit} { error "kit '$row_kit' in the $kit block: $line" }
    foreach name {committed reference difference} {
        set cell [set $name]
        if {$cell ne "-" && ![string is double -strict $cell]} { error "$name '$cell' is no number: $line" }
    }
    set pair {(\w+) ([01-])/([01-])}
    if {![regexp "^$pair\(, $pair\)*\$" $firing]} { error "firing '$firing' cannot be read: $line" }
    if {$verdict ne "pass" && ![string match "pass, with *" $verdict] && ![string match "fail: *" $verdict]} { error "verdict '$verdict' is neither pass nor fail: $line" }
    dict create kit $row_kit bench $bench corner $corner at [expr {$at eq "-" ? "" : $at}] figure $figure \
        committed $committed reference $reference difference $difference firing $firing verdict $verdict
}

# A committed row judged again from its own cells: ok, or what is wrong with it.
proc steps::recheck {row} {
    set figure [dict get $row figure]
    set committed [dict create]
    set reference [dict create]
    foreach name {committed reference} {
        if {[dict get $row $name] ne "-"} { dict set $name $figure [dict get $row $name] }
    }
    foreach word [split [dict get $row firing] ,] {
        lassign [string trim $word] name pair
        lassign [split $pair /] first second
        if {$first ne "-"} { dict set committed $name $first }
        if {$second ne "-"} { dict set reference $name $second }
    }
    if {![regexp {^pass($|, with )} [dict get $row verdict]]} { return [dict get $row verdict] }
    set verdict [judge [dict get $row bench] $figure $committed $reference]
    set problems [dict get $verdict reasons]
    set difference [dict get $verdict difference]
    if {[percent $difference] ne [dict get $row difference]} {
        lappend problems "the difference reads [dict get $row difference] %, but the figures give [percent $difference] %"
    }
    if {[dict get $verdict firing] ne [dict get $row firing]} {
        lappend problems "the firing reads '[dict get $row firing]', but the bench's firing figures give '[dict get $verdict firing]'"
    }
    if {[llength $problems]} { return [join $problems {; }] }
    return ok
}

# MAIN
proc steps::usage {} {
    return "usage: tclsh sizing/steps.tcl \[KIT...\] \[--write\] \[-j JOBS\]"
}

proc steps::arguments {words} {
    variable jobs
    variable kits
    set chosen {}
    set write 0
    set limit $jobs
    for {set index 0} {$index < [llength $words]} {incr index} {
        set word [lindex $words $index]
        if {$word eq "--write"} {
            set write 1
        } elseif {$word eq "-j"} {
            set limit [lindex $words [incr index]]
            if {![string is integer -strict $limit] || $limit < 1} { error "steps: -j takes a count of runs, not '$limit'\n[usage]" }
        } elseif {$word in $kits} {
            lappend chosen $word
        } else {
            error "steps: '$word' is neither a kit ([join $kits {, }]) nor an option\n[usage]"
        }
    }
    if {![llength $chosen]} { set chosen $kits }
    set ordered {}
    foreach kit $kits {
        if {$kit in $chosen} { lappend ordered $kit }
    }
    dict create kits $ordered write $write jobs $limit
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {steps::arguments $argv} options]} {
        puts stderr $options
        exit 2
    }
    set kits [dict get $options kits]
    set start [clock milliseconds]
    if {[catch {steps::measure [steps::cases_of $kits] [dict get $options jobs]} measured]} {
        puts stderr $measured
        exit 1
    }
    set checksum [dict get $measured checksum]
    set results [dict get $measured results]
    set minutes [format %.0f [expr {([clock milliseconds] - $start) / 60000.0}]]
    set command [join [list tclsh sizing/steps.tcl {*}$kits --write]]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set file [file join $sizing::root doc steps.md]
    foreach kit $kits {
        set section [steps::section $kit $results $command $date $minutes $checksum]
        if {[dict get $options write]} {
            spice::write $file [steps::replace [spice::slurp $file] $kit $section]
        } else {
            puts "$kit\n\n$section\n"
        }
    }
    set failed {}
    foreach result $results {
        if {![dict get $result pass]} { lappend failed [join [lrange [steps::row $result] 0 4]] }
    }
    puts "steps: [llength $results] cases in $minutes min, [llength $failed] failed"
    if {[steps::checksum] ne $checksum} { puts stderr "steps: the inputs changed while the cases ran, so the blocks are stale already" }
    if {[llength $failed]} {
        puts stderr "steps: failed: [join $failed {; }]"
        exit 1
    }
}

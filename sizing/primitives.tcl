#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval primitives {
    variable runs [file join $sizing::root build primitives]
    variable limit 8                 ;# ngspice runs at once
    variable tolerance 0.30
    variable temperature 27
    variable currents {1e-6 1e-5}
    variable frequency 1e6
    variable slow 1e4
    variable ramp 1e-6
    variable follow 0.01             ;# largest change of a capacitance from the slow frequency
    variable edge 10e-9
    variable fall 20e-12
    variable settled 0.05            ;# OUT before the edge as a share of VDD
    variable permittivity 3.9
    variable epsilon0 8.8541878128e-12
}

# CORNER
# The tt corner of the locked limits, held at 27 C. The note says when the limits give another temperature.
proc primitives::corner {kit} {
    variable temperature
    set corner [spice::corner $kit tt]
    set note ""
    if {[dict get $corner temp] != $temperature} {
        set note "The tt corner of the limits is at [dict get $corner temp] C and is run at $temperature C here."
        dict set corner temp $temperature
    }
    list $corner $note
}

# CELLS
proc primitives::netlist {kit cell} {
    set file [file join $sizing::root cells $cell $kit.spice]
    if {![file readable $file]} { error "primitives: no netlist $file" }
    return $file
}

# Every transistor of a cell as name, model, width and length in m. sky130 sizes are in um because its models
# set the scale to 1u.
proc primitives::devices {kit cell} {
    set devices {}
    foreach line [split [spice::slurp [netlist $kit $cell]] \n] {
        if {![regexp -nocase {^(x\w+)\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line - name model words]} { continue }
        set size [dict create]
        foreach word $words {
            if {[regexp {^(w|l)=(\S+)$} $word - key value]} { dict set size $key $value }
        }
        foreach key {w l} {
            if {![dict exists $size $key]} { error "primitives: $name of $cell has no $key" }
        }
        set width [metres $kit [dict get $size w]]
        set length [metres $kit [dict get $size l]]
        lappend devices [dict create name [string toupper $name] model $model w $width l $length \
            words [list w=[dict get $size w] l=[dict get $size l]]]
    }
    if {![llength $devices]} { error "primitives: $cell has no transistor for $kit" }
    return $devices
}

proc primitives::metres {kit text} {
    if {$kit eq "sky130"} {
        if {![string is double -strict $text]} { error "primitives: sky130 size '$text' is not a number in um" }
        return [expr {$text * 1e-6}]
    }
    sizing::spice_number $text
}

proc primitives::device {kit cell name} {
    foreach device [devices $kit $cell] {
        if {[dict get $device name] eq $name} { return $device }
    }
    error "primitives: $cell has no $name for $kit"
}

# OXIDE THICKNESS
# sky130: toxe of every bin of the model that the device's subcircuit instantiates, in
# libs.tech/combined/continuous/models_fet.spice. The deltox line of the subcircuit is commented out in the kit.
# SG13G2: toxo of the PSP model in sg13g2_moslv_parm.lib, times its factor in the mos_tt section of
# cornerMOSlv.lib.
proc primitives::oxide {kit model} {
    spice::known $kit
    if {$kit eq "sky130"} { return [oxide_sky130 $model] }
    oxide_sg13g2 $model
}

proc primitives::oxide_sky130 {model} {
    set file [file join [spice::pdk_root] sky130A libs.tech combined continuous models_fet.spice]
    if {![file readable $file]} { error "primitives: no model file $file" }
    set base ""
    set inside 0
    set current ""
    set values {}
    foreach line [split [spice::slurp $file] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line - name]} {
            set inside [expr {$name eq $model}]
            continue
        }
        if {$inside && $base eq "" && [regexp -nocase {^m\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line - base]} { continue }
        if {[regexp {^\s*\.model\s+(\S+)} $line - name]} {
            set current [expr {$base ne "" && [string match $base.* $name] ? $name : ""}]
            continue
        }
        if {$current ne "" && [regexp -nocase {\mtoxe\s*=\s*([-+0-9.eE]+)} $line - value]} { dict set values $current $value }
        if {$inside && [string match .ends* [string trim $line]]} { break }
    }
    if {![dict size $values]} { error "primitives: no toxe for $model in [file tail $file]" }
    set thicknesses [lsort -unique -real [dict values $values]]
    if {[llength $thicknesses] != 1} { error "primitives: the bins of $model differ in toxe: $thicknesses" }
    dict create value [lindex $thicknesses 0] parameter toxe card $base
}

proc primitives::oxide_sg13g2 {model} {
    set folder [file join [spice::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    foreach name {sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib cornerMOSlv.lib} {
        if {![file readable [file join $folder $name]]} { error "primitives: no model file $folder/$name" }
    }
    set card ""
    set inside 0
    foreach line [split [spice::slurp [file join $folder sg13g2_moslv_mod.lib]] \n] {
        if {[regexp {^\.subckt\s+(\S+)} $line - name]} { set inside [expr {$name eq $model}] }
        if {$inside && [regexp -nocase {^\s*n\S*\s+d\s+g\s+s\s+b\s+(\S+)} $line - card]} { break }
    }
    if {$card eq ""} { error "primitives: sg13g2_moslv_mod.lib has no PSP instance in $model" }

    set expression ""
    set inside 0
    foreach line [split [spice::slurp [file join $folder sg13g2_moslv_parm.lib]] \n] {
        if {[regexp {^\s*\.model\s+(\S+)} $line - name]} { set inside [expr {$name eq $card}] }
        if {$inside && [regexp -nocase {\mtoxo\s*=\s*('[^']*'|\S+)} $line - expression]} { break }
    }
    if {$expression eq ""} { error "primitives: sg13g2_moslv_parm.lib has no toxo for $card" }
    set expression [string trim $expression ']
    if {[string is double -strict $expression]} {
        set thickness $expression
    } elseif {[regexp {^([-+0-9.eE]+)\s*\*\s*(\w+)$} $expression - value factor]} {
        set scale [corner_parameter [file join $folder cornerMOSlv.lib] mos_tt $factor]
        set thickness [expr {$value * $scale}]
    } else {
        error "primitives: toxo of $card is '$expression', which this script cannot read"
    }
    dict create value $thickness parameter toxo card $card
}

proc primitives::corner_parameter {file section name} {
    set inside 0
    foreach line [split [spice::slurp $file] \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.lib\s+(\S+)$} $line - found]} { set inside [expr {$found eq $section}] }
        if {[regexp -nocase {^\.endl} $line]} { set inside 0 }
        if {$inside && [regexp {^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)$} $line - key value] && $key eq $name} {
            return $value
        }
    }
    error "primitives: [file tail $file] has no $name in section $section"
}

# HAND FIGURES
proc primitives::oxide_capacitance {thickness} {
    variable permittivity
    variable epsilon0
    expr {$permittivity * $epsilon0 / $thickness}
}

# Cox W L summed over the transistors of a capacitor cell, with the card they share.
proc primitives::hand_capacitance {kit cell} {
    set models [lsort -unique [lmap device [devices $kit $cell] { dict get $device model }]]
    if {[llength $models] != 1} { error "primitives: $cell mixes the models $models" }
    set oxide [oxide $kit [lindex $models 0]]
    set area 0.0
    foreach device [devices $kit $cell] { set area [expr {$area + [dict get $device w] * [dict get $device l]}] }
    dict create model [lindex $models 0] oxide $oxide area $area \
        value [expr {[oxide_capacitance [dict get $oxide value]] * $area}]
}

proc primitives::hand_delay {capacitance swing current} {
    expr {$capacitance * $swing / $current}
}

# AGREEMENT
# The ratio of a simulated figure to its hand figure, or an error when either is missing or no number, or when
# they differ by more than the tolerance of the hand figure.
proc primitives::agree {name measured hand {tolerance ""}} {
    if {$tolerance eq ""} { set tolerance $primitives::tolerance }
    foreach {label value} [list simulated $measured hand $hand] {
        if {$value eq ""} { error "primitives: $name has no $label figure" }
        if {![string is double -strict $value] || $value != $value} { error "primitives: the $label figure of $name is '$value', not a number" }
    }
    if {$hand <= 0} { error "primitives: the hand figure of $name is [format %.4g $hand], not above 0" }
    set ratio [expr {double($measured) / $hand}]
    if {abs($ratio - 1) > $tolerance} {
        error "primitives: $name is [format %.4g $measured] against [format %.4g $hand] by hand, ratio [format %.3f $ratio], outside [format %g [expr {100 * $tolerance}]] %"
    }
    return $ratio
}

# DECKS
proc primitives::number {value} { format %.6g $value }

proc primitives::fill {template kit corner words} {
    set text [string map [list \
        @KIT@ $kit \
        @HEADER@ [spice::header $kit $corner] \
        @MOSCAP_P@ [netlist $kit prim_moscap_p] \
        @MOSCAP_N@ [netlist $kit prim_moscap_n] \
        @STARVED@ [netlist $kit prim_starved] {*}$words] [spice::slurp [file join $sizing::root sizing $template.sp]]]
    if {[regexp {@\w+@} $text token]} { error "primitives: $token of $template.sp is not filled" }
    return $text
}

proc primitives::moscap_deck {kit corner} {
    variable frequency
    variable slow
    variable ramp
    fill primitives_moscap $kit $corner [list @FREQUENCY@ [number $frequency] @SLOW@ [number $slow] \
        @RAMP@ [number $ramp] @RAMP_STEP@ [number [expr {$ramp / 1000}]] @HALF@ [number [expr {[dict get $corner vdd] / 2.0}]]]
}

# The window is four hand delays with Cox W L, so a slow edge still falls inside it.
proc primitives::starved_deck {kit corner current} {
    variable edge
    variable fall
    set vdd [dict get $corner vdd]
    set m5 [device $kit prim_starved XM5]
    set hand [hand_delay [dict get [hand_capacitance $kit prim_moscap_p] value] [expr {$vdd / 2.0}] $current]
    set stop [expr {$edge + 4 * $hand}]
    set largest [expr {$stop / 4000}]
    fill primitives_starved $kit $corner [list \
        @CURRENT@ [number $current] \
        @REPLICA@ [join [list [dict get $m5 model] {*}[dict get $m5 words]]] \
        @EDGE@ [number $edge] @EDGE_END@ [number [expr {$edge + $fall}]] \
        @HALF@ [number [expr {$vdd / 2.0}]] \
        @STEP@ [number [expr {$largest / 10}]] @STOP@ [number $stop] @MAXSTEP@ [number $largest]]
}

proc primitives::label {current} { format %gu [expr {$current * 1e6}] }

# RUNS
# One moscap run and one starved run per current for each kit, all in one batch.
proc primitives::measure {kits} {
    variable runs
    variable limit
    variable currents
    foreach kit $kits { spice::known $kit }
    set jobs {}
    set results [dict create]
    foreach kit $kits {
        lassign [corner $kit] corner note
        dict set results $kit [dict create corner $corner note $note problems {}]
        set decks [list moscap [moscap_deck $kit $corner]]
        foreach current $currents { lappend decks starved_[label $current] [starved_deck $kit $corner $current] }
        foreach {name body} $decks {
            lappend jobs [list [list $kit $name] $kit [file join $runs $kit $name] $name $body]
        }
    }

    dict for {key outcome} [spice::batch $jobs $limit] {
        lassign $key kit name
        lassign $outcome status text
        if {$status eq "ok"} {
            dict set results $kit logs $name $text
        } else {
            note results $kit "$name: $text"
        }
    }
    dict for {kit result} $results {
        if {[llength [dict get $result problems]]} { continue }
        if {[catch {figures $kit $result} figures]} {
            note results $kit $figures
        } else {
            dict set results $kit figures $figures
        }
    }
    return $results
}

proc primitives::note {name kit problem} {
    upvar 1 $name results
    set problems [dict get $results $kit problems]
    dict set results $kit problems [linsert $problems end $problem]
}

# FIGURES
# Every figure of a kit from its logs, or an error naming what is missing. Comparisons are checked later.
proc primitives::figures {kit result} {
    variable currents
    variable slow
    variable follow
    variable settled
    set vdd [dict get $result corner vdd]
    set printed [spice::figures [dict get $result logs moscap]]
    set figures [dict create]
    foreach {cell prefix inversion} {prim_moscap_p p zero prim_moscap_n n vdd} {
        set hand [hand_capacitance $kit $cell]
        set entry [dict create hand $hand inversion $inversion]
        foreach bias {zero vdd} {
            set value [spice::figure $printed ${prefix}_$bias]
            set slower [spice::figure $printed ${prefix}_${bias}_slow]
            if {abs($value - $slower) > $follow * abs($slower)} {
                error "primitives: $cell at gate $bias changes from [format %.4g $slower] F at [format %g $slow] Hz to [format %.4g $value] F, so the channel does not follow"
            }
            dict set entry $bias $value
        }
        dict set figures $cell $entry
    }
    dict set figures prim_moscap_p swing [spice::figure $printed p_swing]

    set load [dict get $figures prim_moscap_p zero]
    foreach current $currents {
        set name starved_[label $current]
        set printed [spice::figures [dict get $result logs $name]]
        set start [spice::figure $printed out_start]
        if {abs($start) > $settled * $vdd} { error "primitives: OUT is at [format %.3f $start] V before the edge at [label $current]A, not settled low" }
        dict set figures delays $current [dict create \
            vp [spice::figure $printed vp_v] \
            vp_least [spice::figure $printed vp_least] \
            delay [spice::figure $printed delay] \
            current [spice::figure $printed current_mean] \
            hand [hand_delay $load [expr {$vdd / 2.0}] $current]]
    }
    return $figures
}

# Every comparison of a kit as name, simulated and hand figure, capacitors first.
proc primitives::comparisons {kit figures} {
    set list {}
    foreach cell {prim_moscap_p prim_moscap_n} {
        set entry [dict get $figures $cell]
        lappend list [list $cell [dict get $entry [dict get $entry inversion]] [dict get $entry hand value]]
    }
    dict for {current entry} [dict get $figures delays] {
        lappend list [list delay_[label $current] [dict get $entry delay] [dict get $entry hand]]
    }
    return $list
}

# Problems of the runs, then every comparison outside the tolerance.
proc primitives::problems {results} {
    set lines {}
    dict for {kit result} $results {
        foreach problem [dict get $result problems] { lappend lines "$kit $problem" }
        if {![dict exists $result figures]} { continue }
        foreach comparison [comparisons $kit [dict get $result figures]] {
            lassign $comparison name measured hand
            if {[catch {agree $name $measured $hand} problem]} { lappend lines "$kit $problem" }
        }
    }
    return $lines
}

# SECTION

proc primitives::verdict {measured hand} {
    if {[catch {agree figure $measured $hand}]} { return no }
    return yes
}

proc primitives::section {kit results command date} {
    set result [dict get $results $kit]
    if {![dict exists $result figures]} { error "primitives: $kit has no figures: [join [dict get $result problems] {; }]" }
    set figures [dict get $result figures]
    set corner [dict get $result corner]
    set out {}
    lappend out "Made by `$command` on $date, at tt with VDD = [dict get $corner vdd] V and [dict get $corner temp] C."
    if {[dict get $result note] ne ""} { lappend out "" [dict get $result note] }
    lappend out ""

    set rows {}
    foreach cell {prim_moscap_p prim_moscap_n} {
        set entry [dict get $figures $cell]
        set hand [dict get $entry hand]
        set oxide [dict get $hand oxide]
        set inversion [dict get $entry [dict get $entry inversion]]
        lappend rows [list $cell [dict get $hand model] "[dict get $oxide parameter] [sizing::fixed 3 [expr {[dict get $oxide value] * 1e9}]]" \
            [sizing::fixed 2 [expr {[dict get $hand area] * 1e12}]] [sizing::fixed 2 [expr {[dict get $hand value] * 1e15}]] \
            [sizing::fixed 2 [expr {[dict get $entry zero] * 1e15}]] [sizing::fixed 2 [expr {[dict get $entry vdd] * 1e15}]] \
            [expr {[dict get $entry inversion] eq "zero" ? "0 V" : "VDD"}] \
            [sizing::fixed 4 [expr {$inversion / [dict get $hand value]}]] [verdict $inversion [dict get $hand value]]]
    }
    lappend out [sizing::table {Cell Device {tox, nm} {W L, um2} {Cox W L, fF} {C at gate 0 V, fF} {C at gate VDD, fF} Inversion {Inversion / hand} {Within 30 %}} $rows] ""
    set load [dict get $figures prim_moscap_p]
    lappend out "The hand delay takes the prim_moscap_p capacitance at gate 0 V, [sizing::fixed 2 [expr {[dict get $load zero] * 1e15}]] fF.\
        Its mean from 0 V to VDD/2, over the swing of OUT, is [sizing::fixed 2 [expr {[dict get $load swing] * 1e15}]] fF." ""

    set rows {}
    dict for {current entry} [dict get $figures delays] {
        set delay [dict get $entry delay]
        set hand [dict get $entry hand]
        lappend rows [list [sizing::fixed 1 [expr {$current * 1e6}]] [sizing::fixed 3 [dict get $entry vp]] [sizing::fixed 3 [dict get $entry vp_least]] \
            [sizing::fixed 3 [expr {[dict get $entry current] * 1e6}]] \
            [sizing::fixed 2 [expr {$delay * 1e9}]] [sizing::fixed 2 [expr {$hand * 1e9}]] [sizing::fixed 4 [expr {$delay / $hand}]] [verdict $delay $hand]]
    }
    lappend out [sizing::table {{Bias current, uA} {VP at rest, V} {Lowest VP, V} {Mean supply current, uA} {Delay, ns} {C dV / I, ns} {Delay / hand} {Within 30 %}} $rows]
    join $out \n
}

# DOCUMENT
proc primitives::replace {text kit section} {
    sizing::block $text primitives primitives.tcl $kit $section doc/primitives.md
}

proc primitives::block {text kit} {
    sizing::block_lines $text primitives primitives.tcl $kit doc/primitives.md
}

# The lines of a kit's block that carry figures, all but the one that names the command and date.
proc primitives::printed {text kit} {
    set lines {}
    foreach line [block $text $kit] {
        if {[string trim $line] eq "" || [string match "Made by *" $line]} { continue }
        lappend lines $line
    }
    return $lines
}

proc primitives::stamp {text kit} {
    foreach line [block $text $kit] {
        if {[regexp {^Made by `(tclsh sizing/primitives\.tcl [^`]*)` on (\d{4}-\d\d-\d\d)} $line - command date]} {
            return [list $command $date]
        }
    }
    error "primitives: the $kit block names no command and date"
}

# MAIN
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set write [expr {"--write" in $argv}]
    set kits [lsearch -all -inline -not $argv --write]
    if {![llength $kits]} {
        puts stderr "usage: tclsh sizing/primitives.tcl KIT... \[--write\]"
        exit 2
    }
    if {[catch {foreach kit $kits { spice::known $kit }} problem]} {
        puts stderr $problem
        exit 1
    }
    set start [clock milliseconds]
    set results [primitives::measure $kits]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set failed 0
    dict for {kit result} $results {
        if {[llength [dict get $result problems]]} { set failed 1 }
    }
    if {$failed} {
        puts stderr [join [primitives::problems $results] \n]
        puts stderr "primitives: nothing written"
        exit 1
    }

    set command [join [list tclsh sizing/primitives.tcl {*}$argv]]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set file [file join $sizing::root doc primitives.md]
    foreach kit $kits {
        set section [primitives::section $kit $results $command $date]
        if {$write} {
            spice::write $file [primitives::replace [spice::slurp $file] $kit $section]
        } else {
            puts "$kit\n\n$section\n"
        }
    }
    puts "primitives: [join $kits {, }] in [format %.1f $seconds] s"

    # Comparisons outside the tolerance are written and shown as such, and fail the run.
    set problems [primitives::problems $results]
    if {[llength $problems]} {
        puts stderr [join $problems \n]
        exit 1
    }
}

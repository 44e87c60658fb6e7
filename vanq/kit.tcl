package provide vanq 0.1

namespace eval vanq {
    variable home [file dirname [file dirname [file normalize [info script]]]]
    variable kit ""
    variable table {}
    variable shapes {}
    variable labels {}
    variable measuring 0
    variable rounding 1e-6  ;# floating-point slack in grid units, not a dimension
}

# KIT TABLES

proc vanq::kits {} {
    variable home
    lsort [lmap file [glob -nocomplain -directory [file join $home kits] *.tcl] { file rootname [file tail $file] }]
}

proc vanq::kit {{name ""}} {
    variable home
    variable kit
    variable table
    if {$name eq ""} {
        if {$kit eq ""} { error "vanq: no kit is selected; the kits are [join [kits] {, }]" }
        return $kit
    }
    set file [file join $home kits $name.tcl]
    if {$name ni [kits]} {
        error "vanq: unknown kit '$name'; the kits are [join [kits] {, }]"
    }
    set table [read_table $name $file]
    set kit $name
    clear
    return $kit
}

# A table is data: each line is one of its words, read in an interpreter that knows nothing else.
proc vanq::read_data {file words handler prefix} {
    set channel [open $file]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    foreach word [$reader eval {info commands}] { $reader hide $word }
    foreach word $words { interp alias $reader $word {} {*}$handler $word }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} { continue }
        if {[catch {$reader eval $line} problem]} {
            interp delete $reader
            error "$prefix[file tail $file] line $number: $problem"
        }
    }
    interp delete $reader
}

proc vanq::read_table {name file} {
    set table [dict create name $name rules {} sources {} layers {} devices {} gds {}]
    variable loading [dict create]
    read_data $file {magicrc supply device layer rule gds} vanq::table_line "vanq: kit $name, "
    set table [dict merge $table $loading]
    foreach key {magicrc supply} {
        if {![dict exists $table $key]} { error "vanq: kit $name, [file tail $file]: no $key line" }
    }
    return $table
}

proc vanq::table_line {word args} {
    variable loading
    set counts {magicrc 1 supply 1 device 2 layer 2 rule 3 gds 3}
    if {[llength $args] != [dict get $counts $word]} {
        error "'$word' takes [dict get $counts $word] values, not [llength $args]"
    }
    switch $word {
        magicrc { dict set loading magicrc [lindex $args 0] }
        supply {
            number [lindex $args 0] supply
            dict set loading supply [lindex $args 0]
        }
        device { dict set loading devices {*}$args }
        layer { dict set loading layers {*}$args }
        rule {
            lassign $args key value source
            number $value $key
            if {[dict exists $loading rules $key]} { error "rule $key is given twice" }
            dict set loading rules $key $value
            dict set loading sources $key $source
        }
        gds {
            lassign $args key layer purpose
            if {![regexp {^[a-z][a-z0-9_]*$} $key]} { error "GDS layer name '$key' is not a name" }
            foreach value [list $layer $purpose] {
                if {![regexp {^[0-9]+$} $value]} { error "GDS layer $key takes two whole numbers, not '$layer $purpose'" }
            }
            if {[dict exists $loading gds $key]} { error "GDS layer $key is given twice" }
            dict set loading gds $key [list [scan $layer %d] [scan $purpose %d]]
        }
    }
}

proc vanq::is_number {value} {
    expr {[string is double -strict $value] && ![catch {expr {$value + 0.0}} sum] && $sum < Inf && $sum > -Inf}
}

proc vanq::number {value what} {
    if {![is_number $value] || $value < 0} {
        error "$what must be a number of um or volts, not '$value'"
    }
}

proc vanq::entry {part name what} {
    variable table
    set kit [kit]
    if {![dict exists $table $part $name]} { error "vanq: kit $kit has no $what $name" }
    dict get $table $part $name
}

proc vanq::rule {name} {
    entry rules $name rule
}

proc vanq::source {name} {
    entry sources $name rule
}

proc vanq::layer {name} {
    entry layers $name layer
}

proc vanq::has_rule {name} {
    variable table
    kit
    dict exists $table rules $name
}

proc vanq::has_layer {name} {
    variable table
    kit
    dict exists $table layers $name
}

proc vanq::model {type {threshold standard}} {
    entry devices [channel model $type $threshold] device
}

# The table key of a device's channel: nmos or pmos, or for -threshold low nmos_lvt or pmos_lvt, which the table
# must give as a device and a layer. A low-threshold layer other than the standard one is drawn with an implant,
# and the table must then give the implant's spacings too.
proc vanq::channel {caller type threshold} {
    variable table
    if {$threshold ni {standard low}} {
        error "vanq: $caller on [kit]: -threshold must be standard or low, not '$threshold'"
    }
    set key [dict get {n nmos p pmos} $type]
    if {$threshold eq "standard"} { return $key }
    set standard $key
    append key _lvt
    foreach {part what} {devices device layers layer} {
        if {![dict exists $table $part $key]} {
            error "vanq: $caller on [kit]: -threshold low needs $what $key, which the table of [kit] lacks"
        }
    }
    if {[layer $key] ne [layer $standard]} {
        foreach rule {lvt.gate_space lvt.gate_space_along_diff} {
            if {![has_rule $rule]} {
                error "vanq: $caller on [kit]: -threshold low needs rule $rule, which the table of [kit] lacks"
            }
        }
    }
    return $key
}

proc vanq::supply {} {
    variable table
    kit
    dict get $table supply
}

proc vanq::magicrc {} {
    variable table
    kit
    file join $::env(PDK_ROOT) [dict get $table magicrc]
}


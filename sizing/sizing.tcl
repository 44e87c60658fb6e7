apply {{folder} {
    set root [file dirname $folder]
    uplevel #0 [list source [file join $folder tables.tcl]]
    uplevel #0 [list source [file join $root tools spice.tcl]]
    if {[file join $root vanq] ni $::auto_path} { lappend ::auto_path [file join $root vanq] }
    uplevel #0 {package require vanq}
}} [file dirname [file normalize [info script]]]

namespace eval sizing {
    variable ln2 0.6931471805599453
    variable steps 100               ;# integration steps of a ramp
    variable wiring_a 5e-15          ;# node A wiring estimate, short and wide
    variable wiring_dly 2e-15        ;# DLY wiring estimate
    variable wiring_dlyb 1e-15       ;# DLYB wiring estimate
    variable event_long 300e-9       ;# the long setting of the crowbar condition
    variable crowbar_limit 0.6e-12
    variable width_factor 10         ;# M4 against the narrowest contacted width
}

# DEAD TIME, EQUATION (3)
# Compact CMOS active quenching/recharge circuit for SPAD arrays, Section 2, equation (3), as published.
proc sizing::equation3 {capacitance mu_cox width length vdd vhold vth} {
    variable ln2
    set overdrive [expr {$vdd - $vhold - $vth}]
    if {$overdrive <= 0} { error "sizing: M5 is off at VHOLD $vhold, so equation (3) has no value" }
    expr {$capacitance * $ln2 / ($mu_cox * $width / $length * $overdrive)}
}

# M5 CURRENT
# Square law with channel-length modulation in saturation, triode below the saturation voltage.
proc sizing::square_law {beta overdrive drop lambda} {
    if {$overdrive <= 0} { return 0.0 }
    if {$drop >= $overdrive} {
        return [expr {0.5 * $beta * $overdrive ** 2 * (1 + $lambda * $drop)}]
    }
    expr {$beta * ($overdrive - 0.5 * $drop) * $drop * (1 + $lambda * $drop)}
}

# A mirrored current, held by the replica's saturation current and cut back in triode where M5's drop is small.
proc sizing::mirrored {current overdrive drop reference lambda} {
    set saturation [expr {max($overdrive, 0.1)}]
    set scale [expr {(1 + $lambda * $drop) / (1 + $lambda * $reference)}]
    if {$drop >= $saturation} { return [expr {$current * $scale}] }
    set ratio [expr {$drop / $saturation}]
    expr {$current * $scale * $ratio * (2 - $ratio)}
}

# DLY CAPACITANCE
proc sizing::interpolate {points x} {
    set count [expr {[llength $points] / 2}]
    if {$x <= [lindex $points 0]} { return [lindex $points 1] }
    for {set index 1} {$index < $count} {incr index} {
        set x1 [lindex $points [expr {2 * $index}]]
        if {$x <= $x1} {
            set x0 [lindex $points [expr {2 * $index - 2}]]
            set y0 [lindex $points [expr {2 * $index - 1}]]
            set y1 [lindex $points [expr {2 * $index + 1}]]
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
    lindex $points end
}

# Capacitances per unit are taken from the standard device of each type.
proc sizing::gate {design corner device} {
    set type [string map {_lvt ""} [dict get $device type]]
    set area [expr {[dict get $device w] * [dict get $device l]}]
    expr {[get $design $corner $type.cox] * $area + 2 * [get $design $corner $type.overlap] * [dict get $device w]}
}

proc sizing::drain {design corner device length} {
    set type [string map {_lvt ""} [dict get $device type]]
    set width [dict get $device w]
    expr {[get $design $corner $type.junction_area] * $width * $length
        + [get $design $corner $type.junction_perimeter] * 2 * ($width + $length)
        + [get $design $corner $type.overlap] * $width}
}

# The contacted diffusion beyond a gate, from the rules of the design's kit, read when it was loaded.
proc sizing::diffusion_length {design} {
    dict get $design rules diffusion_length
}

# Everything on DLY but M8: the Inv3 gates, the drains of M6, M7 and M10, and wiring.
proc sizing::dly_parasitic {design corner} {
    variable wiring_dly
    set length [diffusion_length $design]
    set total $wiring_dly
    foreach name {inv3_p inv3_n} { set total [expr {$total + [gate $design $corner [part $design $name]]}] }
    foreach name {m6 m7 m10} { set total [expr {$total + [drain $design $corner [part $design $name] $length]}] }
    return $total
}

# M8 against its gate voltage with the parasitics added, as voltage and capacitance pairs.
proc sizing::dly_curve {design corner} {
    set parasitic [dly_parasitic $design $corner]
    set points {}
    foreach {voltage capacitance} [points $design $corner m8.capacitance] {
        lappend points $voltage [expr {$capacitance + $parasitic}]
    }
    return $points
}

# REFINED DEAD TIME
# DLY charges from VSS to the Inv3 trip through M5 and M6 into M8 and the parasitics. The regenerative pull-up
# then snaps DLY, so the gates and the recharge add a fixed delay.
# With a weight curve, each step's time is multiplied by the weight at its voltage (a supply current gives charge).
proc sizing::charge_time {design corner current_of {weight {}}} {
    variable steps
    set trip [get $design $corner inv3.trip]
    set capacitance [dly_curve $design $corner]
    set step [expr {$trip / $steps}]
    set time 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set voltage [expr {($index + 0.5) * $step}]
        set current [{*}$current_of $voltage]
        if {$current <= 0} { error "sizing: M5 carries no current with DLY at $voltage V at $corner" }
        set factor [expr {[llength $weight] ? [interpolate $weight $voltage] : 1.0}]
        set time [expr {$time + [interpolate $capacitance $voltage] * $step / $current * $factor}]
    }
    return $time
}

proc sizing::m6_resistance {design corner} {
    get $design $corner m6.ron
}

# M5's current with DLY at a voltage, where M6's drop takes part of the supply: I = f(VDD - V - I R6),
# solved by bisection because f rises with its drop.
proc sizing::through_m6 {design corner voltage law} {
    set vdd [dict get $design corners $corner vdd]
    set resistance [m6_resistance $design $corner]
    set low 0.0
    set high [{*}$law [expr {$vdd - $voltage}]]
    for {set round 0} {$round < 24} {incr round} {
        set middle [expr {0.5 * ($low + $high)}]
        set drop [expr {max($vdd - $voltage - $middle * $resistance, 0.0)}]
        if {[{*}$law $drop] > $middle} { set low $middle } else { set high $middle }
    }
    expr {0.5 * ($low + $high)}
}

proc sizing::voltage_current {design corner vhold voltage} {
    set vdd [dict get $design corners $corner vdd]
    set m5 [part $design m5]
    set beta [expr {[get $design $corner m5.mu_cox] * [dict get $m5 w] / [dict get $m5 l]}]
    set overdrive [expr {$vdd - $vhold - [get $design $corner m5.vth]}]
    through_m6 $design $corner $voltage [list sizing::square_law_at $beta $overdrive [get $design $corner m5.lambda]]
}

proc sizing::square_law_at {beta overdrive lambda drop} {
    square_law $beta $overdrive $drop $lambda
}

proc sizing::bias_current {design corner bias voltage} {
    set reference [replica_drop $design $corner $bias]
    set overdrive [expr {$reference - [get $design $corner m5.vth]}]
    set share [expr {$bias / [dict get $design sizes replica]}]
    set lambda [get $design $corner m5.lambda]
    through_m6 $design $corner $voltage [list sizing::mirrored_law $share $overdrive $reference $lambda]
}

proc sizing::mirrored_law {current overdrive reference lambda drop} {
    mirrored $current $overdrive $drop $reference $lambda
}

# VDD - VHOLD of the replica at a bias current, interpolated in log current.
proc sizing::replica_drop {design corner bias} {
    set points {}
    foreach {current drop} [points $design $corner replica.gate] { lappend points [expr {log($current)}] $drop }
    interpolate $points [expr {log($bias)}]
}

proc sizing::fixed_delay {design corner} {
    expr {3 * [get $design $corner inv1.delay_fall] + [recharge_time $design $corner]}
}

proc sizing::dead_vhold {design corner vhold} {
    set time [charge_time $design $corner [list sizing::voltage_current $design $corner $vhold]]
    expr {$time + [fixed_delay $design $corner]}
}

proc sizing::dead_bias {design corner bias} {
    set time [charge_time $design $corner [list sizing::bias_current $design $corner $bias]]
    expr {$time + [fixed_delay $design $corner]}
}

# Equation (3) through the replica: the replica sets VHOLD and C_M8 is the capacitor at half supply.
proc sizing::equation3_bias {design corner bias} {
    set vdd [dict get $design corners $corner vdd]
    set m5 [part $design m5]
    set vhold [expr {$vdd - [replica_drop $design $corner $bias]}]
    equation3 [get $design $corner m8.capacitance_half] [get $design $corner m5.mu_cox] \
        [dict get $m5 w] [dict get $m5 l] $vdd $vhold [get $design $corner m5.vth]
}

# The bias current that gives a dead time, by bisection in log current.
proc sizing::bias_for {design corner target} {
    set low 1e-9
    set high 1e-4
    if {[dead_bias $design $corner $high] > $target} {
        error "sizing: even 100 uA gives more than [expr {$target * 1e9}] ns at $corner"
    }
    if {[dead_bias $design $corner $low] < $target} {
        error "sizing: even 1 nA gives less than [expr {$target * 1e9}] ns at $corner"
    }
    for {set round 0} {$round < 25} {incr round} {
        set middle [expr {sqrt($low * $high)}]
        if {[dead_bias $design $corner $middle] > $target} { set low $middle } else { set high $middle }
    }
    expr {sqrt($low * $high)}
}

# NODE A
proc sizing::node_a {design corner} {
    variable wiring_a
    set length [diffusion_length $design]
    set parts [dict create spad [get $design $corner spad.capacitance] wiring $wiring_a]
    dict set parts m1 [expr {[gate $design $corner [part $design m1]] + [drain $design $corner [part $design m1] $length]}]
    foreach name {m3 m4 m11} { dict set parts $name [drain $design $corner [part $design $name] $length] }
    dict set parts inv1 [expr {[gate $design $corner [part $design inv1_p]] + [gate $design $corner [part $design inv1_n]]}]
    # M13 of the reset pull-up on SENSE has its gate on A.
    dict set parts m13 [gate $design $corner [part $design m13]]
    return $parts
}

proc sizing::total {parts} {
    set sum 0.0
    dict for {name value} $parts { set sum [expr {$sum + $value}] }
    return $sum
}

# QUENCH AND RECHARGE, CHARGE OVER CURRENT
# The avalanche current charges node A until the latch opens. Once Inv1 has tripped and its delay has passed,
# M3 adds its current and the sense stack no longer sinks.
proc sizing::quench_time {design corner ve} {
    set capacitance [total [node_a $design $corner]]
    set series [model $design spad_series]
    set latch [model $design spad_latch]
    set trip [get $design $corner inv1.trip]
    set delay [get $design $corner inv1.delay_fall]
    set sink [get $design $corner m1.current_a]
    set pull [get $design $corner m3.current_low]
    set step 1e-13
    set voltage 0.0
    set time 0.0
    set tripped ""
    while {($ve - $voltage) / $series > $latch} {
        if {$tripped eq "" && $voltage >= $trip} { set tripped $time }
        set current [expr {($ve - $voltage) / $series}]
        if {$tripped ne "" && $time - $tripped >= $delay} {
            set current [expr {$current + $pull}]
        } else {
            set current [expr {$current - $sink}]
        }
        if {$current <= 0} { error "sizing: node A stops rising at [format %.3f $voltage] V at $corner" }
        set voltage [expr {$voltage + $current * $step / $capacitance}]
        set time [expr {$time + $step}]
        if {$time > 1e-9} { error "sizing: no quench within 1 ns at $corner" }
    }
    return $time
}

# M4 pulls node A down against M3 until Inv1 trips back, then alone down to a tenth of the swing.
proc sizing::recharge_time {design corner} {
    set vdd [dict get $design corners $corner vdd]
    set capacitance [total [node_a $design $corner]]
    set trip [get $design $corner inv1.trip]
    set pull [get $design $corner m4.current_half]
    set fight [get $design $corner m3.idsat]
    if {$pull <= $fight} { error "sizing: M4 cannot pull node A down against M3 at $corner" }
    set first [expr {$capacitance * ($vdd - $trip) / ($pull - $fight)}]
    set second [expr {$capacitance * max($trip - 0.1 * $vdd, 0.0) / $pull}]
    expr {$first + [get $design $corner inv1.delay_fall] + $second}
}

# CONDITIONS
proc sizing::m4_width {design} {
    variable width_factor
    set width [dict get [part $design m4] w]
    set least [expr {$width_factor * [dict get $design rules contacted_width]}]
    dict create value $width limit $least pass [expr {$width >= $least - 1e-9}]
}

# A photon during the reset pulse: M4 carries the avalanche and M3's current, and node A must stay below the
# Inv1 trip so that SENSE stays high and the event starts cleanly once RESET falls.
proc sizing::reset_photon {design corner ve} {
    set current [expr {[get $design $corner m3.idsat] + $ve / [model $design spad_series]}]
    set rise [expr {$current * [get $design $corner m4.ron]}]
    set trip [get $design $corner inv1.trip]
    dict create value $rise limit $trip pass [expr {$rise < $trip}]
}

# Crowbar energy of Inv3 while DLY ramps to its trip, and of Nand1 while DLYB falls, for one long event.
proc sizing::crowbar {design corner} {
    set vdd [dict get $design corners $corner vdd]
    variable event_long
    variable crowbar_limit
    variable wiring_dlyb
    set bias [bias_for $design $corner $event_long]
    set charge [charge_time $design $corner [list sizing::bias_current $design $corner $bias] \
        [points $design $corner inv3.supply]]
    set inverter [expr {$vdd * $charge}]

    set load [expr {$wiring_dlyb + [gate $design $corner [part $design m9]] \
        + [gate $design $corner [part $design nand1_p]] + [gate $design $corner [part $design nand1_n]] \
        + [drain $design $corner [part $design inv3_p] [diffusion_length $design]] + [drain $design $corner [part $design inv3_n] [diffusion_length $design]]}]
    set fall [expr {$load * $vdd / [get $design $corner inv3_n.idsat]}]
    set nand 0.0
    set points [points $design $corner nand1.supply]
    foreach {voltage current} $points { set nand [expr {max($nand, $current)}] }
    set gate [expr {$vdd * $nand * $fall}]
    set energy [expr {$inverter + $gate}]
    dict create value $energy limit $crowbar_limit pass [expr {$energy <= $crowbar_limit}] \
        inverter $inverter gate $gate bias $bias
}

# DESIGN
# A design holds a kit's size table, its device table and its corners, checked against each other.
proc sizing::load {kit args} {
    variable root
    set files [dict create -sizes "" -devices "" -limits ""]
    foreach {option value} $args {
        if {![dict exists $files $option]} { error "sizing: unknown option $option; the options are [join [dict keys $files] {, }]" }
        dict set files $option $value
    }
    vanq::kit $kit
    set sizes [sizes $kit [dict get $files -sizes]]
    set table [devices $kit [dict get $files -devices]]
    check_current $sizes $table
    set corners [dict create]
    foreach corner [spice::corners $kit [dict get $files -limits]] { dict set corners [dict get $corner name] $corner }
    dict for {name corner} $corners {
        if {![dict exists $table values $name]} { error "sizing: the device table has no corner $name" }
    }
    set model [dict create]
    set channel [open [file join $root models spad_$kit.spice]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\.param\s+(\w+)=(\S+)} $line - key value]} { dict set model $key [spice_number $value] }
    }
    close $channel
    set rules [dict create contacted_width [vanq::rule device.contacted_width] \
        diffusion_length [expr {[vanq::rule contact.gate_space] + [vanq::rule contact.size] + [vanq::rule contact.diff_enclosure_end]}]]
    dict create kit $kit sizes $sizes table $table corners $corners model $model rules $rules
}

proc sizing::get {design corner name} { value [dict get $design table] $corner $name }
proc sizing::points {design corner name} { curve [dict get $design table] $corner $name }
proc sizing::part {design name} { device [dict get $design sizes] $name }

proc sizing::model {design name} {
    if {![dict exists $design model $name]} { error "sizing: the SPAD model has no parameter $name" }
    dict get $design model $name
}

proc sizing::spice_number {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9}
    if {[string is double -strict $text]} { return $text }
    foreach {suffix scale} $scales {
        if {[regexp -nocase "^(\[-+0-9.eE\]+)$suffix\$" $text - mantissa] && [string is double -strict $mantissa]} {
            return [expr {$mantissa * $scale}]
        }
    }
    error "sizing: '$text' is not a SPICE number"
}

# DOCUMENT BLOCKS
# A block of a document between two markers is the output of one script, so a test can hold the two together.
proc sizing::markers {word script kit} {
    list "<!-- $word $kit: made by tclsh sizing/$script $kit --write -->" "<!-- end of $word $kit -->"
}

proc sizing::block {text word script kit section {document doc/sizing.md}} {
    lassign [markers $word $script $kit] first last
    set start [string first $first $text]
    set end [string first $last $text]
    if {$start < 0 || $end < $start} { error "sizing: $document has no $word block for $kit" }
    string cat [string range $text 0 [expr {$start + [string length $first] - 1}]] \n\n $section \n\n [string range $text $end end]
}

# The lines between the two markers of a block.
proc sizing::block_lines {text word script kit document} {
    lassign [markers $word $script $kit] first last
    set start [string first $first $text]
    set end [string first $last $text]
    if {$start < 0 || $end < $start} { error "$word: $document has no $word block for $kit" }
    lrange [split [string range $text $start $end] \n] 1 end-1
}

proc sizing::table {header rows} {
    set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows { lappend lines "| [join $row { | }] |" }
    join $lines \n
}

proc sizing::fixed {digits value {blank off}} {
    if {$value eq ""} { return $blank }
    format %.${digits}f $value
}

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root tools spice.tcl]
source [file join $root sizing tables.tcl]

set cases [file join $here cases]
set runs [file join $root build tests spad]
set limit 8
set settings {0.9 1.0}

# KITS
# The junction is a circle of 12 um diameter. Each diode inside xjunction is listed with its area and perimeter
# factors: on SG13G2 the perimeter diode d2 takes the perimeter as its area, and the corner diode d3 is left out
# because its cj is 0. sky130 lengths are in um under the kit's .option scale=1u.
set area 113.1
set perimeter 37.7
set kits [dict create \
    sky130 [dict create device sky130_fd_pr__nfet_01v8 unit "" junctions [list dsky130_fd_pr__diode_pd2nw_05v5 [list $area $perimeter]]] \
    sg13g2 [dict create device sg13_lv_nmos unit u junctions [list d1 [list $area 0] d2 [list $perimeter 0]]]]
set junction_keys {cjo vj m cjp php mjsw tlevc cta ctp tpb tphp tm1 tm2}

# Tests that read each deck
set readers {
    capacitance {spad-capacitance}
    peak {spad-peak}
    latch {spad-latch-above spad-latch-below}
    rest {spad-rest-anode spad-rest-current}
    step {spad-step}
    dead {spad-dead}
}

# DECKS
proc deck {template kit corner ve {model ""} {extra {}}} {
    global cases root
    if {$model eq ""} { set model [file join $root models spad_$kit.spice] }
    set text [spice::slurp [file join $cases spad_$template.sp]]
    set text [string map [list @HEADER@ [spice::header $kit $corner] @MODEL@ $model @VE@ $ve {*}$extra] $text]
    if {[regexp {@\w+@} $text token]} { error "spad_$template.sp: $token is not filled" }
    return $text
}

proc junction_lines {kit} {
    global kits junction_keys
    set lines {}
    foreach {instance factors} [dict get $kits $kit junctions] {
        lappend lines "echo \"instance $instance\"" "showmod d.xspad.xjunction.$instance : $junction_keys"
    }
    join $lines \n
}

# Placeholders that only some decks have
proc placeholders {template kit} {
    switch $template {
        capacitance { list @JUNCTIONS@ [junction_lines $kit] }
        rest { load_placeholders $kit }
        default { list }
    }
}

# M1 and M2 of the pixel, at the sizes of cells/aqr_pixel.
proc load_placeholders {kit} {
    global kits
    set sizes [sizing::sizes $kit]
    set unit [dict get $kits $kit unit]
    set pairs [list @NMOS@ [dict get $kits $kit device]]
    foreach name {m1 m2} {
        set size [sizing::device $sizes $name]
        if {[dict get $size type] ne "nmos" || [dict get $size fingers] != 1} {
            error "the rest deck takes $name as one nmos finger, the size table has $size"
        }
        set key [string toupper $name]
        lappend pairs @${key}_W@ [dict get $size w]$unit @${key}_L@ [dict get $size l]$unit
    }
    return $pairs
}

# A deck runs only when a selected test reads it.
proc wanted {names} {
    foreach name $names {
        set selected 0
        foreach pattern [configure -match] {
            if {[string match $pattern $name]} { set selected 1 }
        }
        foreach pattern [configure -skip] {
            if {[string match $pattern $name]} { set selected 0 }
        }
        if {$selected} { return 1 }
    }
    return 0
}

# RUNS
# Each deck runs through spice::batch in a process and folder of its own, at most eight at once, and ngspice
# keeps one thread in each. A deck that cannot be written is recorded as a failed run.
set waiting {}
set outcomes [dict create]

proc queue {key kit script} {
    global waiting outcomes runs
    if {[catch {uplevel 1 $script} body]} {
        dict set outcomes $key [list error $body]
        return
    }
    lappend waiting [list $key $kit [file join $runs {*}$key] spad_[lindex $key end] $body]
}

proc log_of {key} {
    global outcomes
    if {![dict exists $outcomes $key]} { error "no run of [join $key /]" }
    lassign [dict get $outcomes $key] status text
    if {$status ne "ok"} { error $text }
    return $text
}

# The message of a run that must fail, or a note that it ran.
proc failure_of {key} {
    global outcomes
    if {![dict exists $outcomes $key]} { error "no run of [join $key /]" }
    lassign [dict get $outcomes $key] status text
    if {$status eq "ok"} { return "the run passed" }
    return $text
}

# ok when the check holds, otherwise the figures that broke it
proc holds {condition figures} {
    if {$condition} { return ok }
    return $figures
}

# ok when a trigger below breakdown leaves the branch open and the control's peak shows that the trigger arrived
proc dead_check {values vdd} {
    set dead [spice::figure $values dead]
    set closed [spice::figure $values closed]
    set anode [spice::figure $values anode]
    holds [expr {abs($dead) < 1e-6 && $closed > 0.9 && abs($anode - $vdd) < 1e-3}] \
        "largest branch current $dead A over the trigger, control at $closed, anode at $anode V"
}

# HAND CAPACITANCE
# showmod prints one block per instance after the echoed line "instance NAME".
proc junction_parameters {log} {
    global junction_keys
    set parameters [dict create]
    set instance ""
    foreach line [split $log \n] {
        if {[regexp {^instance (\w+)$} [string trim $line] - instance]} { continue }
        if {$instance ne "" && [regexp {^\s*(\w+)\s+(\S+)\s*$} $line - key value]
                && [string is double -strict $value]} {
            dict set parameters $instance $key $value
        }
    }
    dict for {instance values} $parameters {
        foreach key $junction_keys {
            if {![dict exists $values $key]} { error "showmod printed no $key for $instance" }
        }
    }
    return $parameters
}

# Junction potential shift of the SPICE3 temperature rule (pbfact in ngspice), at a temperature in kelvin.
proc potential_shift {kelvin} {
    set thermal [expr {1.38064852e-23*$kelvin/1.6021766208e-19}]
    set gap [expr {1.16 - 7.02e-4*$kelvin**2/($kelvin + 1108)}]
    expr {$gap - 3*$thermal*log($kelvin/300.15) - 1.1150877*$kelvin/300.15}
}

# SPICE3 scaling of zero-bias capacitance and junction potential from tnom to the temperature, both in C.
proc spice3_scaling {capacitance potential grading temperature tnom} {
    set reference 300.15
    set hot [expr {$temperature + 273.15}]
    set nominal [expr {$tnom + 273.15}]
    set base [expr {($potential - [potential_shift $nominal])/($nominal/$reference)}]
    set old [expr {($potential - $base)/$base}]
    set scaled_potential [expr {[potential_shift $hot] + $hot/$reference*$base}]
    set new [expr {($scaled_potential - $base)/$base}]
    set scaled_capacitance [expr {$capacitance*(1 + $grading*(4e-4*($hot - $reference) - $new))
        /(1 + $grading*(4e-4*($nominal - $reference) - $old))}]
    list $scaled_capacitance $scaled_potential
}

# Area and sidewall terms of one diode at a reverse bias. tlevc=1 (sky130) scales cj, vj and the sidewall terms
# linearly from tnom, tlevc=0 (SG13G2) follows SPICE3. tnom is 27 C for both kits in ngspice.
proc junction_hand {parameters area_factor perimeter_factor bias temperature} {
    set tnom 27.0
    dict with parameters {}
    set delta [expr {$temperature - $tnom}]
    set m [expr {$m*(1 + $tm1*$delta + $tm2*$delta**2)}]
    if {$tlevc == 1} {
        set cjo [expr {$cjo*(1 + $cta*$delta)}]
        set vj [expr {$vj - $tpb*$delta}]
        set cjp [expr {$cjp*(1 + $ctp*$delta)}]
        set php [expr {$php - $tphp*$delta}]
    } elseif {$tlevc == 0} {
        lassign [spice3_scaling $cjo $vj $m $temperature $tnom] cjo vj
        lassign [spice3_scaling $cjp $php $mjsw $temperature $tnom] cjp php
    } else {
        error "no hand rule for tlevc $tlevc"
    }
    expr {$cjo*$area_factor/(1 + $bias/$vj)**$m + $cjp*$perimeter_factor/(1 + $bias/$php)**$mjsw}
}

# QUEUE
set corner_lists [dict create]
foreach kit [dict keys $kits] {
    if {[catch {spice::corners $kit} corners]} { continue }
    dict set corner_lists $kit $corners
    foreach corner $corners {
        set name [dict get $corner name]
        foreach ve $settings {
            dict for {template names} $readers {
                if {![wanted [lmap test $names { string cat $test - $kit - $name - $ve }]]} { continue }
                queue [list $kit $name $ve $template] $kit {
                    deck $template $kit $corner $ve "" [placeholders $template $kit]
                }
            }
        }
    }
    set first [lindex $corners 0]
    if {[wanted [list spad-model-missing-$kit]]} {
        queue [list $kit model missing] $kit { deck peak $kit $first 0.9 [file join $cases spad_missing.spice] }
    }
    if {[wanted [list spad-model-garbled-$kit]]} {
        queue [list $kit model garbled] $kit { deck peak $kit $first 0.9 [file join $cases spad_garbled.spice] }
    }
}

set started [clock milliseconds]
set count [llength $waiting]
if {$count} { set outcomes [dict merge $outcomes [spice::batch $waiting $limit]] }
puts "spad: $count ngspice runs in [format %.1f [expr {([clock milliseconds] - $started)/1000.0}]] s"

# TESTS
set report [dict create]
foreach kit [dict keys $kits] {
    test spad-corners-$kit {the kit's corners can be read} -body {
        llength [spice::corners $kit]
    } -result 5

    if {![dict exists $corner_lists $kit]} { continue }
    foreach corner [dict get $corner_lists $kit] {
        set name [dict get $corner name]
        foreach ve $settings {
            set key [list $kit $name $ve]

            test spad-capacitance-$kit-$name-$ve {junction capacitance within 10 % of the hand sum} -body {
                set log [log_of [list {*}$key capacitance]]
                set values [spice::figures $log]
                set simulated [spice::figure $values capacitance]
                set bias [spice::figure $values bias]
                set parameters [junction_parameters $log]
                set hand 0.0
                foreach {instance factors} [dict get $kits $kit junctions] {
                    if {![dict exists $parameters $instance]} { error "showmod printed nothing for $instance" }
                    set term [junction_hand [dict get $parameters $instance] {*}$factors $bias [dict get $corner temp]]
                    set hand [expr {$hand + $term}]
                }
                dict set report $key capacitance $simulated
                dict set report $key hand $hand
                holds [expr {$simulated > 0 && abs($simulated/$hand - 1) <= 0.10}] \
                    "simulated $simulated F, hand $hand F at $bias V"
            } -result ok

            test spad-peak-$kit-$name-$ve {peak avalanche current within 1 % of ve / spad_series} -body {
                set values [spice::figures [log_of [list {*}$key peak]]]
                set peak [spice::figure $values peak]
                set expected [expr {$ve/[spice::figure $values series]}]
                dict set report $key peak $peak
                holds [expr {abs($peak/$expected - 1) <= 0.01}] "peak $peak A against $expected A"
            } -result ok

            test spad-latch-above-$kit-$name-$ve {102 uA stays latched 8 ns after the trigger} -body {
                set values [spice::figures [log_of [list {*}$key latch]]]
                set above [spice::figure $values above]
                holds [expr {$above > [spice::figure $values latch]}] "branch current $above A at 9 ns"
            } -result ok

            test spad-latch-below-$kit-$name-$ve {98 uA closes on the trigger and opens} -body {
                set values [spice::figures [log_of [list {*}$key latch]]]
                set latch [spice::figure $values latch]
                set below [spice::figure $values below]
                set peak [spice::figure $values below_peak]
                holds [expr {$peak > 0.9*0.98*$latch && abs($below) < 0.01*$latch}] \
                    "largest branch current $peak A, $below A at 9 ns"
            } -result ok

            test spad-rest-anode-$kit-$name-$ve {anode on M1 and M2 rests within 5 mV of VSS} -body {
                set values [spice::figures [log_of [list {*}$key rest]]]
                set rest [spice::figure $values rest]
                dict set report $key rest $rest
                dict set report $key leakage [spice::figure $values leakage]
                dict set report $key reverse [spice::figure $values reverse]
                holds [expr {abs($rest) < 5e-3}] "anode at $rest V"
            } -result ok

            test spad-rest-current-$kit-$name-$ve {DC current into a held anode below 1 nA} -body {
                set values [spice::figures [log_of [list {*}$key rest]]]
                set current [spice::figure $values current]
                dict set report $key current $current
                holds [expr {abs($current) < 1e-9}] "current into the anode $current A"
            } -result ok

            test spad-step-$kit-$name-$ve {current after a step of the anode to vdd below 10 nA} -body {
                set values [spice::figures [log_of [list {*}$key step]]]
                set step [spice::figure $values step]
                set top [spice::figure $values top]
                dict set report $key step $step
                holds [expr {abs($top - [dict get $corner vdd]) < 1e-3 && $step < 10e-9}] \
                    "largest current $step A from 11.1 ns to 300 ns, anode at $top V"
            } -result ok

            test spad-dead-$kit-$name-$ve {a trigger with the anode at vdd leaves the branch under 1 uA} -body {
                set values [spice::figures [log_of [list {*}$key dead]]]
                dict set report $key dead [spice::figure $values dead]
                dead_check $values [dict get $corner vdd]
            } -result ok
        }
    }

    test spad-model-missing-$kit {a missing model file fails the run} -body {
        if {[file exists [file join $cases spad_missing.spice]]} { error "spad_missing.spice must not exist" }
        failure_of [list $kit model missing]
    } -match glob -result "spice: spad_missing failed in *: *spad_missing.spice"

    test spad-model-garbled-$kit {a model file with an unreadable line fails the run} -body {
        failure_of [list $kit model garbled]
    } -match glob -result {spice: spad_garbled failed in *: Closing "\}" not found*}
}

# DEAD TIME LIMIT
test spad-dead-under {a branch current just under 1 uA passes} -body {
    dead_check [dict create dead 0.99e-6 closed 1.0 anode 1.8] 1.8
} -result ok

test spad-dead-past {a branch current just over 1 uA fails} -body {
    dead_check [dict create dead 1.01e-6 closed 1.0 anode 1.8] 1.8
} -result {largest branch current 1.01e-6 A over the trigger, control at 1.0, anode at 1.8 V}

test spad-dead-past-reverse {a reverse branch current just over 1 uA fails} -body {
    dead_check [dict create dead -1.01e-6 closed 1.0 anode 1.8] 1.8
} -result {largest branch current -1.01e-6 A over the trigger, control at 1.0, anode at 1.8 V}

test spad-dead-open {a trigger that never reached the switch fails} -body {
    dead_check [dict create dead 0.0 closed 0.0 anode 1.8] 1.8
} -result {largest branch current 0.0 A over the trigger, control at 0.0, anode at 1.8 V}

test spad-dead-garbled {a garbled branch current in the log fails} -body {
    dead_check [spice::figures "dead = nan\nclosed = 1.000653e+00\nanode = 1.800000e+00\n"] 1.8
} -returnCodes error -result {spice: the run printed no figure dead}

test spad-dead-missing {a log without the branch current fails} -body {
    dead_check [spice::figures "closed = 1.000653e+00\nanode = 1.800000e+00\n"] 1.8
} -returnCodes error -result {spice: the run printed no figure dead}

# FIGURES
# One line per kit, corner and ve, with a dash where a test did not record the figure.
proc shown {values name scale format} {
    if {![dict exists $values $name]} { return - }
    format $format [expr {[dict get $values $name]*$scale}]
}

puts "\nSPAD FIGURES"
puts [format "%-7s %-10s %-4s %9s %9s %8s %11s %10s %8s %9s %8s %8s" \
    kit corner ve C_fF hand_fF peak_mA leakage_nA reverse_V rest_mV anode_fA step_nA dead_fA]
dict for {key values} $report {
    lassign $key kit name ve
    puts [format "%-7s %-10s %-4s %9s %9s %8s %11s %10s %8s %9s %8s %8s" $kit $name $ve \
        [shown $values capacitance 1e15 %.2f] [shown $values hand 1e15 %.2f] [shown $values peak 1e3 %.4f] \
        [shown $values leakage 1e9 %.4f] [shown $values reverse 1 %.3f] [shown $values rest 1e3 %.3f] \
        [shown $values current 1e15 %.2f] [shown $values step 1e9 %.3f] [shown $values dead 1e15 %.2f]]
}

cleanupTests

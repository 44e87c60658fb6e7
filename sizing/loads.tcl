#!/usr/bin/env tclsh
source [file join [file dirname [file normalize [info script]]] sizing.tcl]

namespace eval loads {
    variable runs [file join $sizing::root build loads]
    variable nets {VA SENSE DLY RESET}
    variable frequency 100e6
    variable tolerance 0.35          ;# hand against simulation, a share of the simulated value
    # Wire to substrate per um of length, for the 0.26 um tracks of the pixel script, from the area and
    # perimeter capacitances of Magic's sky130A technology file (metal 1 25.78 aF/um2 and 40.57 aF/um,
    # metal 2 17.5 aF/um2 and 37.76 aF/um).
    variable wire {sky130 {m1 87.8e-18 m2 80.0e-18}}
}

# SCHEMATIC
# Devices of the schematic as name, drain, gate, source; Nand1's pair shares one size-table line.
proc loads::devices {text} {
    set devices {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+} $line - name drain gate source]} { continue }
        set name [string tolower $name]
        regsub {^(nand1_[pn])[ab]$} $name {\1} name
        lappend devices [list $name [string toupper $drain] [string toupper $gate] [string toupper $source]]
    }
    if {![llength $devices]} { error "loads: the schematic holds no devices" }
    return $devices
}

# BY HAND
# Gates and diffusion of every device on the net, the SPAD on node A, and the wire of the build log.
proc loads::hand {design devices net lengths} {
    variable wire
    set corner tt
    set length [sizing::diffusion_length $design]
    set parts [dict create gates 0.0 diffusion 0.0 spad 0.0 wire 0.0]
    foreach device $devices {
        lassign $device name drain gate source
        set part [sizing::part $design $name]
        if {$gate eq $net} { dict set parts gates [expr {[dict get $parts gates] + [sizing::gate $design $corner $part]}] }
        foreach terminal [list $drain $source] {
            if {$terminal eq $net && $name ne "m8"} {
                dict set parts diffusion [expr {[dict get $parts diffusion] + [sizing::drain $design $corner $part $length]}]
            }
        }
    }
    if {$net eq "VA"} { dict set parts spad [sizing::get $design $corner spad.capacitance] }
    if {![dict exists $lengths $net]} { error "loads: the build log gives no wire for $net" }
    set per_um [dict get $wire [dict get $design kit]]
    set sum 0.0
    dict for {layer um} [dict get $lengths $net] { set sum [expr {$sum + $um * [dict get $per_um $layer]}] }
    dict set parts wire $sum
    return $parts
}

# The wire lines of the pixel's build log, in um of each layer by net.
proc loads::lengths {text} {
    set lengths [dict create]
    foreach line [split $text \n] {
        if {![string match "wire *" $line]} { continue }
        if {![regexp {^wire (\S+) m1 ([0-9.]+) um m2 ([0-9.]+) um$} $line - net m1 m2]} { error "loads: unread wire line '$line'" }
        dict set lengths $net [dict create m1 $m1 m2 $m2]
    }
    if {![dict size $lengths]} { error "loads: the build log has no wire lines" }
    return $lengths
}

# The extracted capacitors on each net, summed over the nets they join to it.
proc loads::capacitors {text} {
    set sums [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line - first second value]} { continue }
        set value [sizing::spice_number $value]
        set nets [lsort -unique [lmap node [list $first $second] { string toupper [lindex [split $node _] 0] }]]
        foreach net $nets {
            if {![dict exists $sums $net]} { dict set sums $net 0.0 }
            dict set sums $net [expr {[dict get $sums $net] + $value}]
        }
    }
    return $sums
}

# BY SIMULATION
# The pixel at rest, with the inner nets brought out as ports, and a unit AC current into one net at a time.
# The capacitance is the imaginary part of the admittance over the angular frequency.
proc loads::deck {kit netlist} {
    variable nets
    variable frequency
    set design [sizing::load $kit]
    set text [spice::slurp $netlist]
    if {![regsub -nocase -line {^(\.subckt aqr_pixel VA VHOLD RSTN OUT VDD VSS)\s*$} $text {\1 SENSE DLY RESET} text]} {
        error "loads: $netlist has no aqr_pixel with the schematic's ports"
    }
    set sources {}
    set measures {}
    foreach net $nets {
        set node [string tolower $net]
        lappend sources "iprobe_$node 0 node_$node dc 0 ac 0"
    }
    foreach net $nets {
        set node [string tolower $net]
        set others [lmap other $nets { if {$other eq $net} continue; set other }]
        lappend measures "alter iprobe_$node acmag = 1"
        foreach other $others { lappend measures "alter iprobe_[string tolower $other] acmag = 0" }
        lappend measures "ac lin 1 $frequency $frequency" \
            "let c_${node}_ff = imag(1 / v(node_$node)) / (2 * pi * $frequency) * 1e15" "print c_${node}_ff"
    }
    string cat "Capacitance of the pixel's nets at rest\n" \
        [spice::header $kit [dict get $design corners tt]] \n \
        ".include \"[file join $sizing::root models spad_$kit.spice]\"\n" \
        ".include \"[file join $sizing::root benches $kit settings.spice]\"\n" \
        "$text\n.options rshunt=1e12\n" \
        "xdut node_va vhold vdd out vdd 0 node_sense node_dly node_reset aqr_pixel\n" \
        "xspad node_va cathode spad trigger=1\n" \
        "xbias vhold bias_supply replica\ncload out 0 100f\n" \
        "vsupply vdd 0 {vdd}\nvbias_supply bias_supply 0 {vdd}\nibias vhold 0 {i_30}\n" \
        "vcathode cathode 0 {spad_breakdown+ve}\n" \
        [join $sources \n] \n \
        ".nodeset v(node_va)=0 v(out)=0 v(node_sense)={vdd} v(node_dly)=0 v(xdut.dlyb)={vdd} v(node_reset)=0 v(xspad.control)=0\n" \
        ".control\nset num_threads=1\n" [join $measures \n] "\n.endc\n.end\n"
}

proc loads::simulate {kit netlists} {
    variable runs
    variable nets
    set jobs [lmap {name netlist} $netlists { list $name $kit [file join $runs $kit $name] loads [deck $kit $netlist] }]
    set results [dict create]
    dict for {name outcome} [spice::batch $jobs] {
        lassign $outcome status text
        if {$status ne "ok"} { error "loads: $kit $name: $text" }
        set figures [spice::figures $text]
        foreach net $nets {
            dict set results $name $net [expr {[spice::figure $figures c_[string tolower $net]_ff] * 1e-15}]
        }
    }
    return $results
}

# COMPARISON
proc loads::within {hand simulated} {
    variable tolerance
    if {!($simulated > 0) || !($hand > 0)} { error "loads: a capacitance of zero or less ($hand F by hand, $simulated F simulated)" }
    expr {abs($hand - $simulated) <= $tolerance * $simulated}
}

proc loads::section {kit rows} {
    set out [list "Capacitance of each net at rest, tt, from `tclsh sizing/loads.tcl $kit` (fF):" ""]
    set table {}
    foreach row $rows {
        lassign $row net gates diffusion spad wire hand schematic extracted capacitors verdict
        lappend table [list $net {*}[lmap value [list $gates $diffusion $spad $wire $hand $schematic $extracted] { format %.1f [expr {$value * 1e15}] }] \
            [format %.1f [expr {($extracted - $schematic) * 1e15}]] [format %.1f [expr {$capacitors * 1e15}]] $verdict]
    }
    lappend out [sizing::table {Net Gates Diffusion SPAD "Wire by hand" "Total by hand" "AC, schematic" "AC, extracted" "AC, extracted less schematic" "Extracted capacitors" "Hand within 35 % of extracted"} $table]
    join $out \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set write [expr {"--write" in $argv}]
    set kits [lsearch -all -inline -not $argv --write]
    if {![llength $kits]} { set kits {sky130} }
    set status 0
    foreach kit $kits {
        source [file join $sizing::root sizing sweep.tcl]
        set extracted [sweep::netlist $kit]
        if {![string match *extracted* $extracted]} { error "loads: $kit has no drawn pixel" }
        set schematic [file join $sizing::root cells aqr_pixel $kit.spice]
        set design [sizing::load $kit]
        set devices [loads::devices [spice::slurp $schematic]]
        set lengths [loads::lengths [spice::slurp [file join $sizing::root build $kit aqr_pixel.log]]]
        set capacitors [loads::capacitors [spice::slurp $extracted]]
        set simulated [loads::simulate $kit [list schematic $schematic extracted $extracted]]
        set rows {}
        foreach net $loads::nets {
            set parts [loads::hand $design $devices $net $lengths]
            set hand [sizing::total $parts]
            set on_extracted [dict get $simulated extracted $net]
            set verdict [expr {[loads::within $hand $on_extracted] ? "yes" : "no"}]
            if {$verdict eq "no"} { set status 1 }
            lappend rows [list $net {*}[dict values $parts] $hand [dict get $simulated schematic $net] $on_extracted \
                [dict get $capacitors $net] $verdict]
        }
        set section [loads::section $kit $rows]
        if {$write} {
            set file [file join $sizing::root doc layout.md]
            spice::write $file [sizing::block [spice::slurp $file] loads loads.tcl $kit $section doc/layout.md]
        } else {
            puts $section\n
        }
    }
    exit $status
}

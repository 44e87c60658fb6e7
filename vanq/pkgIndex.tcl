package ifneeded vanq 0.1 [list apply {{dir} {
    foreach file {vanq.tcl devices.tcl ring.tcl} { source [file join $dir $file] }
}} $dir]

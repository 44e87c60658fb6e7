package ifneeded vanq 0.1 [list apply {{dir} {
    foreach file {kit.tcl draw.tcl row.tcl devices.tcl starved.tcl taps.tcl} { source [file join $dir $file] }
}} $dir]

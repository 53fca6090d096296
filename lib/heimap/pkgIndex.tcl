package ifneeded heimap 0.1 [list apply {{dir} {
    foreach file {core.tcl spec.tcl corners.tcl tables.tcl wiring.tcl ppm.tcl sampler.tcl release.tcl ramp.tcl comparator.tcl netlist.tcl layout.tcl main.tcl} {
        source [file join $dir $file]
    }
    package provide heimap 0.1
}} $dir]

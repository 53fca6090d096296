# The cell files register their device lists and layout plans, so netlist.tcl,
# layout.tcl and assembly.tcl are sourced before them.
package ifneeded heimap 0.1 [list apply {{dir} {
    foreach file {core.tcl spec.tcl corners.tcl tables.tcl wiring.tcl netlist.tcl layout.tcl assembly.tcl cells/ppm.tcl cells/sampler.tcl release.tcl cells/ramp.tcl cells/comparator.tcl cells/logic.tcl cells/init.tcl cells/bias.tcl cells/cscg.tcl pedestal.tcl supply.tcl waveform.tcl main.tcl} {
        source [file join $dir $file]
    }
    package provide heimap 0.1
}} $dir]

source [file join [file dirname [file normalize [info script]]] ppm.tcl]

# The window of the extracted generator over the operating range: the three
# signed corners as signoff runs them, then every MOS corner at both supply
# and temperature extremes with typical passives. It runs outside CI, after
# signoff extract has written the extracted netlist.
namespace eval crossings {
    variable netlist [file join $heimap::root build extracted cscg_ppm.spice]
    variable folder  [file join $heimap::root build ppm_crossings]
    variable signed {
        tt {process tt vdd 1.20 temp 27  res typ cap typ}
        ss {process ss vdd 1.08 temp 125 res wcs cap wcs}
        ff {process ff vdd 1.32 temp -40 res bcs cap bcs}
    }
    variable processes {tt ss ff sf fs}
    variable supplies  {1.08 1.32}
    variable temperatures {-40 125}
}

proc crossings::header {path corner} {
    set models [file join [heimap::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set process [dict get $corner process]
    heimap::write_file $path [join [list "* [dict get $corner name]" \
        ".lib [file join $models cornerMOSlv.lib] mos_$process" \
        ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
        ".temp [dict get $corner temp]" \
        ".param vdd=[dict get $corner vdd]"] \n]\n
}

proc crossings::all {} {
    variable signed
    variable processes
    variable supplies
    variable temperatures
    set list {}
    dict for {name corner} $signed { lappend list [dict merge $corner [list name $name]] }
    foreach process $processes {
        foreach vdd $supplies {
            foreach temp $temperatures {
                lappend list [dict create name ${process}_${vdd}_$temp process $process vdd $vdd temp $temp res typ cap typ]
            }
        }
    }
    return $list
}

proc crossings::run {} {
    variable netlist
    variable folder
    if {![file isfile $netlist]} {
        heimap::fail "no extracted netlist [heimap::relative $netlist]; run signoff extract signoff/cscg.toml cscg_ppm"
    }
    set spec [bench::specification $bench::predicted]
    set period [expr {1e-6 / [dict get $spec update_rate_mhz]}]
    lassign [ppm::waveform $period] pwl falls
    set rows {}
    foreach corner [crossings::all] {
        set name [dict get $corner name]
        set run [heimap::spice_folder [file join $folder $name]]
        set header [file join $run header.spice]
        header $header $corner
        set settings [dict create header $header netlist $netlist]
        bench::run_spice $run ppm [bench::deck $settings "sampling window of cscg_ppm at $name" [ppm::lines $period $pwl]]
        set half [expr {[dict get $corner vdd] / 2.0}]
        set found [ppm::windows [bench::pulses [bench::read_columns [file join $run ppm.txt] {v(pwm) v(ppm)}] 2 $half PPM] $falls $period]
        set dt [ppm::widest [lmap window $found { expr {[lindex $window 1] * 1e9} }]]
        set predicted -
        if {![catch {bench::predicted_corner $bench::predicted $corner} known]} {
            set predicted [format %.3f [dict get [bench::prediction $bench::predicted $known {dt_ns}] dt_ns]]
        }
        lappend rows [format "| %s | %s | %.2f | %d | %s | %.3f | %s |" $name [dict get $corner process] \
            [dict get $corner vdd] [dict get $corner temp] [dict get $corner cap] $dt $predicted]
        puts stdout [lindex $rows end]
    }
    set table [join [concat [list "| run | MOS | VDD (V) | temp (C) | passives | dt (ns) | predicted (ns) |" \
        "|---|---|---|---|---|---|---|"] $rows] \n]
    heimap::write_file [file join $folder table.md] "$table\n"
    puts stdout "wrote [heimap::relative [file join $folder table.md]], ngspice [format %.1f $bench::cpu] s of CPU"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { crossings::run }]
}

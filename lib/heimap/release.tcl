namespace eval heimap::release {
    variable edge  0.1e-9
    variable step  10e-12
    variable gap   4e-9
    # S1 closing again pulls PM back through both switches in series with C2.
    variable settle 20e-9
    variable lead  0.5e-9
    variable lag   2.5e-9
    variable folder [file join $heimap::root build release]
    # The drawn cell with its lumped wiring read up to 6% under the extracted
    # cell at tt, ss and ff, which spreads the wiring over its resistance, so
    # the estimate is raised by a tenth.
    variable margin 1.1
}

# TRANSIENT OF THE DRAWN CELL

proc heimap::release::pulse {points} {
    set words {}
    foreach {time level} $points { lappend words [format %.6g $time] $level }
    return "pwl([join $words])"
}

# The sampler as drawn releases each switch in turn, in the order of
# the sampler bench: S1 while S2 holds PL at VREF, then S2, then the steering
# switch with PL at VREF and at its lowest level. The source is off except
# while it samples, so that no drift crosses a release.
proc heimap::release::lines {spec corner sample} {
    variable edge
    variable step
    variable gap
    variable settle
    variable lead
    variable lag
    set vdd [heimap::corners::get $corner vdd]
    set top [lindex [dict get $spec gate_range] 1]

    set s1_open $gap
    set s1_close [expr {$s1_open + $gap}]
    set s2_open [expr {$s1_close + $settle}]
    set steer_on [expr {$s2_open + $gap}]
    set steer_vref [expr {$steer_on + $gap}]
    set sample_start [expr {$steer_vref + $gap}]
    set sample_end [expr {$sample_start + $sample}]
    set steer_low [expr {$sample_end + $gap}]
    set stop [expr {$steer_low + $gap}]

    set vnon [pulse [list 0 0 $sample_start 0 [expr {$sample_start + $edge}] $top $sample_end $top [expr {$sample_end + $edge}] 0]]
    set ppm [pulse [list 0 0 $steer_on 0 [expr {$steer_on + $edge}] $vdd $steer_vref $vdd [expr {$steer_vref + $edge}] 0 \
        $sample_start 0 [expr {$sample_start + $edge}] $vdd $steer_low $vdd [expr {$steer_low + $edge}] 0]]
    set s1 [pulse [list 0 $vdd $s1_open $vdd [expr {$s1_open + $edge}] 0 $s1_close 0 [expr {$s1_close + $edge}] $vdd]]
    set s2 [pulse [list 0 $vdd $s2_open $vdd [expr {$s2_open + $edge}] 0]]

    set lines [list "VDD vdd 0 $vdd" "VREF vref 0 [dict get $spec vref]" "VNON vnon 0 $vnon" "VPPM ppm 0 $ppm" \
        "VS1 s1 0 $s1" "VS2 s2 0 $s2" "X1 vnon ppm s1 s2 pl pm vref vdd 0 cscg_sampler" ".save v(pl) v(pm)" \
        .control [format "tran %.6g %.6g" $step $stop] "let state = v(pm) - v(pl)"]
    set names {}
    foreach {name time} [list s1 $s1_open s2 $s2_open steer_vref $steer_vref steer_low $steer_low] {
        lappend lines [format "meas tran %s_before find state at=%.6g" $name [expr {$time - $lead}]] \
                      [format "meas tran %s_after find state at=%.6g" $name [expr {$time + $edge + $lag}]]
        lappend names $name
    }
    lappend lines .endc
    list $lines $names
}

# Each release's step in LSB, signed, from a run of the cell as drawn, with
# the wiring capacitance of the cell's table
proc heimap::release::steps {spec sizes corner sample {wiring {}}} {
    variable folder
    if {$wiring eq {}} { set wiring [heimap::wiring::table cscg_sampler] }
    set run [heimap::spice_folder [file join $folder $corner]]
    heimap::netlist::write cscg_sampler $sizes [file join $run cscg_sampler.spice] "heimap size" drawn [heimap::wiring::cards $wiring]
    lassign [lines $spec $corner $sample] body names
    set c [heimap::corners::get $corner]
    heimap::write_file [file join $run release.sp] [join [concat [list "* sampler releases at $corner" \
        ".lib cornerMOSlv.lib mos_[dict get $c process]" ".lib cornerCAP.lib cap_[dict get $c cap]" \
        ".temp [dict get $c temp]" ".include cscg_sampler.spice"] $body [list .end]] \n]\n
    set log [heimap::run_spice $run [file join $run release.sp]]
    read_steps $log $names [expr {[dict get $spec swing] / (1 << $heimap::sampler::lsb_bits)}]
}

proc heimap::release::read_steps {log names lsb} {
    set found [dict create]
    foreach name $names {
        foreach side {before after} {
            if {![regexp -line "^${name}_$side\\s*=\\s*(\\S+)" $log -> $side] || ![heimap::is_number [set $side]]} {
                heimap::fail "the release transient printed no ${name}_$side"
            }
        }
        dict set found $name [expr {($after - $before) / $lsb}]
    }
    return $found
}

# The release of each switch in LSB, the steering switch's the larger of its
# two levels, with the margin
proc heimap::release::estimates {steps {margin {}}} {
    if {$margin eq {}} { set margin $heimap::release::margin }
    foreach name {s1 s2 steer_vref steer_low} {
        if {![dict exists $steps $name]} { heimap::fail "no $name release was measured" }
    }
    dict create s1 [expr {$margin * abs([dict get $steps s1])}] s2 [expr {$margin * abs([dict get $steps s2])}] \
        steer [expr {$margin * max(abs([dict get $steps steer_vref]), abs([dict get $steps steer_low]))}]
}

namespace eval heimap::sampler {
    variable source_length   1.0
    variable switch_length   0.13
    variable inverter        {wn 1.0 wp 2.0}
    variable reach_target    1.2
    variable headroom        0.05
    variable lsb_bits        6
    variable injection_limit 1.0
    variable width_step      0.1
    # No width of the source or of S1 and the steering switch passes this.
    # Where none below it meets its rule, the sizing stops there and the
    # saturation invariant reports what is missing.
    variable width_limit     20.0
    # The steering PMOS is drawn wider than its NMOS, so that the overlap
    # charge of its rising gate cancels that of the falling NMOS gate. On the
    # cell as drawn, with its wiring, 1.9 gives the least of the larger
    # steering step over the corners and the crossings.
    variable steering_balance 1.9
    # PL's wiring and plate parasitic to ground, VREF and sd, as extracted
    # from the first layout of the cell
    variable wiring          8e-15
    # PM while it floats behind C1 at SW_STT, as S2 sees it through C2
    variable floating_pm     40e-15
    # S2 settles PL between SW_STT (22 ns) and SW_COMP (25 ns), to a quarter
    # LSB in a quarter of that interval
    variable settle_time     0.75e-9
}

# DEVICE FIGURES

# Conductance of a transmission gate whose two ends sit at v
proc heimap::sampler::tg_conductance {corner vdd v wn wp} {
    variable switch_length
    set gn [heimap::tables::lookup $corner sg13_lv_nmos gds_w [expr {$vdd - $v}] 0 $switch_length $v]
    set gp [heimap::tables::lookup $corner sg13_lv_pmos gds_w $v 0 $switch_length [expr {$vdd - $v}]]
    expr {$wn * $gn + $wp * $gp}
}

# Conductance and thermal noise factor of a transmission gate whose two ends
# sit at v. The noise currents of the halves add, so the gate's factor is
# theirs weighted by conductance.
proc heimap::sampler::tg_noise {corner vdd v wn wp} {
    variable switch_length
    set halves {}
    foreach device {sg13_lv_nmos sg13_lv_pmos} w [list $wn $wp] vgs [list [expr {$vdd - $v}] $v] vsb [list $v [expr {$vdd - $v}]] {
        set g [expr {$w * [heimap::tables::lookup $corner $device gds_w $vgs 0 $switch_length $vsb]}]
        set factor [heimap::tables::lookup $corner $device noise_factor $vgs 0 $switch_length $vsb]
        if {![heimap::is_number $factor]} {
            heimap::fail "the tables give $device a noise factor of '$factor' at $corner"
        }
        if {$factor <= 0} {
            heimap::fail "the tables give $device a noise factor of [format %.3g $factor] at $corner, VGS [format %.2f $vgs] V, which no channel has"
        }
        lappend halves $g $factor
    }
    lassign $halves gn fn gp fp
    list [expr {$gn + $gp}] [expr {($gn * $fn + $gp * $fp) / ($gn + $gp)}]
}

# Noise factor of gates in series around a capacitor, from their
# {conductance factor} pairs. Each gate puts a noise voltage of 4kT f R in
# series with the loop, whose noise bandwidth is 1 / (4 C sum R), so the
# capacitor sees kT/C times the factors weighted by resistance. Parasitics
# from the loop to ground are left out.
proc heimap::sampler::loop_noise_factor {gates} {
    set weighted 0.0
    set resistance 0.0
    foreach gate $gates {
        lassign $gate g factor
        if {![heimap::is_number $g] || $g <= 0} {
            heimap::fail "a switch in the kT/C loop has conductance $g, so it closes no loop"
        }
        set weighted [expr {$weighted + $factor / $g}]
        set resistance [expr {$resistance + 1.0 / $g}]
    }
    if {$resistance == 0} { heimap::fail "the kT/C loop holds no switch" }
    expr {$weighted / $resistance}
}

# Channel charge per um of each half of a transmission gate at v, in C
proc heimap::sampler::tg_charge {corner vdd v} {
    variable switch_length
    set vgs [expr {$vdd - $v}]
    set qn [expr {[heimap::tables::lookup $corner sg13_lv_nmos cgg_w $vgs 0 $switch_length $v] *
                  max(0.0, $vgs - [heimap::tables::lookup $corner sg13_lv_nmos vth $vgs 0 $switch_length $v])}]
    set qp [expr {[heimap::tables::lookup $corner sg13_lv_pmos cgg_w $v 0 $switch_length $vgs] *
                  max(0.0, $v - [heimap::tables::lookup $corner sg13_lv_pmos vth $v 0 $switch_length $vgs])}]
    list $qn $qp
}

# Drain junctions of a transmission gate on a node at v
proc heimap::sampler::junction {corner v wn wp} {
    variable switch_length
    expr {$wn * [heimap::tables::lookup $corner sg13_lv_nmos cjd_w 0 $v $switch_length 0] +
          $wp * [heimap::tables::lookup $corner sg13_lv_pmos cjd_w 0 0.5 $switch_length 0]}
}

proc heimap::sampler::source_current {corner spec w vgs vds} {
    variable source_length
    expr {$w * [heimap::tables::lookup $corner sg13_lv_nmos id_w $vgs $vds $source_length 0]}
}

proc heimap::sampler::window {corner spec} {
    heimap::ppm::window $corner $spec
}

proc heimap::sampler::plate_side {spec} {
    heimap::tables::square_plate [dict get $spec c2_pf]
}

# FIGURES AT ONE CORNER

proc heimap::sampler::figures {spec sizes corner} {
    variable lsb_bits
    variable source_length
    variable wiring
    variable floating_pm
    set vdd [heimap::corners::get $corner vdd]
    set vref [dict get $spec vref]
    set swing [dict get $spec swing]
    lassign [dict get $spec gate_range] bottom top
    foreach name {source steer_n steer_p dump_n dump_p s1_n s1_p s2_n s2_p c2} {
        set $name [dict get $sizes $name w]
    }
    set side $c2
    set low [expr {$vref - $swing}]

    set c2 [heimap::tables::mim $corner $side $side]
    set cpl [expr {[junction $corner $low $steer_n $steer_p] + [junction $corner $low $s2_n $s2_p] + $wiring}]
    set dt [window $corner $spec]

    # Peak current and the drops of S1 and the steering switch at the lowest PL
    set peak [source_current $corner $spec $source $top $vref]
    set drop_first [expr {$peak / [tg_conductance $corner $vdd $vref $s1_n $s1_p]}]
    set drop_steer [expr {$peak / [tg_conductance $corner $vdd [expr {max(0.0, $low - $drop_first)}] $steer_n $steer_p]}]
    set vds_low [expr {$low - $drop_first - $drop_steer}]
    set vdssat [heimap::tables::lookup $corner sg13_lv_nmos vdss $top [expr {max(0.0, $vds_low)}] $source_length 0]
    set margin [expr {$vds_low - $vdssat}]

    # Reach on charge, with the current at the lowest PL
    set current_low [source_current $corner $spec $source $top [expr {max(0.0, $vds_low)}]]
    set reach [expr {$current_low * $dt / (($c2 + $cpl) * $swing)}]

    # Sample current at both ends of the gate range through the dump path
    set drop_dump [expr {$peak / [tg_conductance $corner $vdd $vref $dump_n $dump_p]}]
    set current_bottom [source_current $corner $spec $source $bottom $vref]
    set current_top [source_current $corner $spec $source $top [expr {max(0.0, $vref - $drop_dump)}]]

    # Half the channel charge of each switch that opens onto PL or PM
    set lsb [expr {$swing / (1 << $lsb_bits)}]
    set releases {}
    foreach {name level} [list s1 $vref s2 $vref steer [expr {$vref - $swing}]] {
        lassign [tg_charge $corner $vdd $level] qn qp
        dict set releases $name [expr {max([set ${name}_n] * $qn, [set ${name}_p] * $qp) / 2.0 / $c2 / $lsb}]
    }
    set settle [expr {($cpl + $floating_pm) / [tg_conductance $corner $vdd $vref $s2_n $s2_p] * log($swing / ($lsb / 4.0))}]

    # Noise on C2 with S1 and S2 holding both plates at VREF
    set ktc_factor [loop_noise_factor [list [tg_noise $corner $vdd $vref $s1_n $s1_p] [tg_noise $corner $vdd $vref $s2_n $s2_p]]]
    set ktc [expr {sqrt($ktc_factor * $heimap::boltzmann * [heimap::corners::kelvin $corner] / $c2)}]

    dict create corner $corner process [heimap::corners::get $corner process] vdd $vdd temp [heimap::corners::get $corner temp] c2_ff [expr {$c2 * 1e15}] cpl_ff [expr {$cpl * 1e15}] dt_ns [expr {$dt * 1e9}] \
        peak_ua [expr {$peak * 1e6}] drop_s1_mv [expr {$drop_first * 1e3}] drop_steer_mv [expr {$drop_steer * 1e3}] \
        vds_low [expr {$vds_low}] vdssat $vdssat sat_margin_mv [expr {$margin * 1e3}] reach $reach \
        isrc_bottom_ua [expr {$current_bottom * 1e6}] isrc_top_ua [expr {$current_top * 1e6}] \
        injection_lsb $releases settle_ns [expr {$settle * 1e9}] \
        ktc_factor $ktc_factor ktc_uv [expr {$ktc * 1e6}]
}

# SIZING

proc heimap::sampler::layout_sizes {source switch second side} {
    variable source_length
    variable switch_length
    variable inverter
    set sizes [dict create]
    dict set sizes source [heimap::device sg13_lv_nmos $source $source_length]
    variable steering_balance
    foreach name {steer dump s1} balance [list $steering_balance 1.0 1.0] {
        dict set sizes ${name}_n [heimap::device sg13_lv_nmos $switch $switch_length]
        dict set sizes ${name}_p [heimap::device sg13_lv_pmos [expr {$switch * $balance}] $switch_length]
    }
    dict set sizes s2_n [heimap::device sg13_lv_nmos $second $switch_length]
    dict set sizes s2_p [heimap::device sg13_lv_pmos $second $switch_length]
    foreach name {ppm_inverter s1_inverter s2_inverter} {
        dict set sizes ${name}_n [heimap::device sg13_lv_nmos [dict get $inverter wn] $switch_length]
        dict set sizes ${name}_p [heimap::device sg13_lv_pmos [dict get $inverter wp] $switch_length]
    }
    dict set sizes c2 [dict create model cap_cmim w [format %.3f $side] l [format %.3f $side]]
    return $sizes
}

# The least margin that the headroom rule allows at a corner, in mV
proc heimap::sampler::headroom_floor {corner} {
    variable headroom
    expr {[heimap::corners::get $corner signed] ? $headroom * 1e3 : 0.0}
}

proc heimap::sampler::meets_headroom {spec sizes} {
    foreach corner [heimap::corners::names] {
        if {[dict get [figures $spec $sizes $corner] sat_margin_mv] < [headroom_floor $corner]} { return 0 }
    }
    return 1
}

proc heimap::sampler::releases_within {spec sizes} {
    variable injection_limit
    foreach corner [heimap::corners::names] {
        dict for {name value} [dict get [figures $spec $sizes $corner] injection_lsb] {
            if {$value > $injection_limit} { return 0 }
        }
    }
    return 1
}

# The width that gives the target reach from the least reach per um, held
# at the width limit
proc heimap::sampler::source_width {least} {
    variable reach_target
    variable width_limit
    if {$least * $width_limit <= $reach_target} { return $width_limit }
    heimap::ceiling [expr {$reach_target / $least}] 0.01
}

# The source is sized on charge for the least reach over every corner of the
# tables. S1 and the steering switch take the smallest width that keeps the
# headroom rule, and stop growing where their release would pass one LSB.
proc heimap::sampler::size {spec} {
    variable width_step
    variable width_limit
    variable settle_time
    set side [plate_side $spec]
    set source 1.0
    set switch 1.0
    set second 1.0
    for {set pass 0} {$pass < 20} {incr pass} {
        set before [list $source $switch $second]

        set reaches {}
        foreach corner [heimap::corners::names] {
            set figures [figures $spec [layout_sizes $source $switch $second $side] $corner]
            dict set reaches $corner [expr {[dict get $figures reach] / $source}]
        }
        set source [source_width [lindex [heimap::least $reaches] 1]]

        for {set switch $width_step} {$switch < $width_limit} {set switch [expr {$switch + $width_step}]} {
            set trial [layout_sizes $source $switch $second $side]
            if {[meets_headroom $spec $trial]} break
            set wider [layout_sizes $source [expr {$switch + $width_step}] $second $side]
            if {![releases_within $spec $wider]} break
        }
        set switch [expr {min($switch, $width_limit)}]

        set slowest {}
        foreach corner [heimap::corners::names] {
            dict set slowest $corner [dict get [figures $spec [layout_sizes $source $switch 1.0 $side] $corner] settle_ns]
        }
        set second [heimap::ceiling [expr {max($width_step, [lindex [heimap::greatest $slowest] 1] / ($settle_time * 1e9))}] $width_step]

        if {$before eq [list $source $switch $second]} break
    }
    layout_sizes $source $switch $second $side
}

# INVARIANTS

# The figures at every corner of the tables
proc heimap::sampler::all_figures {spec sizes} {
    set all [dict create]
    foreach corner [heimap::corners::names] {
        dict set all $corner [figures $spec $sizes $corner]
    }
    return $all
}

proc heimap::sampler::violations {spec sizes} {
    judge [all_figures $spec $sizes]
}

# One line for each invariant violated at each corner
proc heimap::sampler::judge {all} {
    variable reach_target
    variable injection_limit
    set lines {}
    dict for {corner figures} $all {
        set signed [heimap::corners::get $corner signed]
        set floor [headroom_floor $corner]
        set margin [dict get $figures sat_margin_mv]
        if {$margin < $floor} {
            lappend lines [format "invariant saturation violated at %s: the source keeps %.1f mV above VDSsat at the lowest PL, under the %.0f mV %s" \
                $corner $margin $floor [expr {$signed ? "headroom rule" : "floor of the crossing"}]]
        }
        set reach [dict get $figures reach]
        if {$reach < $reach_target - 1e-9} {
            lappend lines [format "invariant saturation violated at %s: the reach is %.3f of full scale, under %.2f" $corner $reach $reach_target]
        }
        dict for {name value} [dict get $figures injection_lsb] {
            if {$value > $injection_limit} {
                lappend lines [format "invariant injection violated at %s: %s releases %.2f LSB onto C2, over %.0f" $corner $name $value $injection_limit]
            }
        }
    }
    return $lines
}

# DEVICE LIST

heimap::netlist::define cscg_sampler {
    ports {VNON PPM S1 S2 PL PM VREF VDD VSS}
    devices {
        "sampling source"                    {source         {sd VNON VSS VSS}}
        "steering pair, PL or dump at VREF"  {steer_n        {PL PPM sd VSS}
                                              steer_p        {PL ppm_b sd VDD}
                                              dump_n         {VREF ppm_b sd VSS}
                                              dump_p         {VREF PPM sd VDD}}
        "S1 from PM to VREF"                 {s1_n           {PM S1 VREF VSS}
                                              s1_p           {PM s1_b VREF VDD}}
        "S2 from PL to VREF"                 {s2_n           {PL S2 VREF VSS}
                                              s2_p           {PL s2_b VREF VDD}}
        "control inverters"                  {ppm_inverter_n {ppm_b PPM VSS VSS}
                                              ppm_inverter_p {ppm_b PPM VDD VDD}
                                              s1_inverter_n  {s1_b S1 VSS VSS}
                                              s1_inverter_p  {s1_b S1 VDD VDD}
                                              s2_inverter_n  {s2_b S2 VSS VSS}
                                              s2_inverter_p  {s2_b S2 VDD VDD}}
        "C2, top plate on PL"                {c2             {PL PM}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_sampler {
    columns {
        ppm_inverter {ppm_inverter_n ppm_inverter_p}
        source       {source}
        dump         {dump_n dump_p}
        steer        {steer_n steer_p}
        s2           {s2_n s2_p}
        s2_inverter  {s2_inverter_n s2_inverter_p}
        s1           {s1_n s1_p}
        s1_inverter  {s1_inverter_n s1_inverter_p}
    }
    plate {device c2 top steer bottom s1}
}

namespace eval heimap::ramp {
    variable bias_length   4.0
    variable switch_length 0.13
    variable least_width   0.5
}

# DEVICE FIGURES

# Gate voltage of the bias diode carrying IBIAS
proc heimap::ramp::bias_voltage {corner spec sizes} {
    variable bias_length
    set width [dict get $sizes bias_n w]
    set current [expr {[dict get $spec ibias_ua] * 1e-6}]
    set function [list apply {{corner length width v} {
        expr {$width * [heimap::tables::lookup $corner sg13_lv_nmos id_w $v $v $length 0]}
    }} $corner $bias_length $width]
    if {$current >= [{*}$function 1.3] || $current <= [{*}$function 0.05]} {
        heimap::fail "specification: ibias_ua [dict get $spec ibias_ua] takes the bias diode of $width um outside the tables at $corner"
    }
    heimap::solve $function 0.05 1.3 $current "bias diode voltage at $corner"
}

# The node between the mirror and the enable switch while the ramp runs.
# The enable switch works as a cascode, so the node sits a gate drive under
# VDD, or near PM where PM is the lower.
proc heimap::ramp::mirror_drain {corner spec sizes current} {
    variable switch_length
    set vdd [heimap::corners::get $corner vdd]
    set pm [expr {[dict get $spec vref] + [dict get $spec swing] / 2.0}]
    set width [dict get $sizes enable_n w]
    set node [expr {$pm - 0.1}]
    for {set pass 0} {$pass < 4} {incr pass} {
        set drive [heimap::solve [list apply {{corner length width vds vsb v} {
            expr {$width * [heimap::tables::lookup $corner sg13_lv_nmos id_w $v $vds $length $vsb]}
        }} $corner $switch_length $width [expr {max(0.05, $pm - $node)}] $node] 0.0 1.3 $current "enable switch drive at $corner"]
        set node [expr {min($vdd - $drive, $pm - 0.01)}]
    }
    return $node
}

proc heimap::ramp::current {corner spec sizes} {
    variable bias_length
    set vbias [bias_voltage $corner $spec $sizes]
    set guess [expr {[dict get $sizes mirror_n w] * [heimap::tables::lookup $corner sg13_lv_nmos id_w $vbias $vbias $bias_length 0]}]
    set node [mirror_drain $corner $spec $sizes $guess]
    expr {[dict get $sizes mirror_n w] * [heimap::tables::lookup $corner sg13_lv_nmos id_w $vbias $node $bias_length 0]}
}

# The ramp removes from PM the charge that the step put there, so the full
# scale is set by C2 alone.
proc heimap::ramp::target_current {spec c2_side} {
    expr {[heimap::tables::mim tt $c2_side $c2_side] * [dict get $spec swing] / ([dict get $spec full_scale_ns] * 1e-9)}
}

# SIZING

# The smaller of the diode and the mirror keeps the least finger width, and
# the other is trimmed at tt for the target current at the drain voltage of
# the running ramp.
proc heimap::ramp::size {spec sampler_sizes} {
    variable least_width
    set target [target_current $spec [dict get $sampler_sizes c2 w]]
    set ratio [expr {$target / ([dict get $spec ibias_ua] * 1e-6)}]
    if {$ratio <= 1.0} {
        set diode [heimap::solve [list apply {{spec target width} {
            expr {-[current tt $spec [heimap::ramp::devices $width 0.5]]}
        } ::heimap::ramp} $spec $target] $least_width [expr {20.0 * $least_width / $ratio}] [expr {-$target}] "bias diode width"]
        set sizes [devices $diode $least_width]
    } else {
        set mirror [heimap::solve [list apply {{spec width} {
            current tt $spec [heimap::ramp::devices 0.5 $width]
        } ::heimap::ramp} $spec] $least_width [expr {2.0 * $least_width * $ratio}] $target "ramp mirror width"]
        set sizes [devices $least_width $mirror]
    }
    set side [heimap::tables::square_plate [dict get $spec c1_pf]]
    dict set sizes c1 [dict create model cap_cmim w [format %.3f $side] l [format %.3f $side]]
    return $sizes
}

proc heimap::ramp::devices {diode mirror} {
    variable bias_length
    variable switch_length
    variable least_width
    dict create bias_n [heimap::device sg13_lv_nmos [expr {round($diode / 0.01) * 0.01}] $bias_length] \
        mirror_n [heimap::device sg13_lv_nmos [expr {round($mirror / 0.01) * 0.01}] $bias_length] \
        enable_n [heimap::device sg13_lv_nmos $least_width $switch_length] \
        idle_p [heimap::device sg13_lv_pmos $least_width $switch_length]
}

# FIGURES AT ONE CORNER

# PM's capacitance to ground and through C1 to PR, the ramp's slopes at PM
# and at PR, and the full-scale width C2 swing / Iramp
proc heimap::ramp::figures {spec sizes sampler_sizes corner c_pr} {
    # The shield under the plates puts most of PM's wiring to VSS.
    set pm_wiring [heimap::wiring::on cscg pm]
    variable switch_length
    set vref [dict get $spec vref]
    set c2 [heimap::tables::mim $corner [dict get $sampler_sizes c2 w] [dict get $sampler_sizes c2 l]]
    set c1 [heimap::tables::mim $corner [dict get $sizes c1 w] [dict get $sizes c1 l]]
    set iramp [current $corner $spec $sizes]
    set junctions [expr {[heimap::sampler::junction $corner $vref [dict get $sampler_sizes s1_n w] [dict get $sampler_sizes s1_p w]] +
        [dict get $sizes enable_n w] * [heimap::tables::lookup $corner sg13_lv_nmos cjd_w 0 $vref $switch_length 0]}]
    set c_pm [expr {$c2 + $c1 * $c_pr / ($c1 + $c_pr) + $junctions + $pm_wiring}]
    set slope_pm [expr {$iramp / $c_pm}]
    dict create iramp_ua [expr {$iramp * 1e6}] vbias [bias_voltage $corner $spec $sizes] \
        c1_ff [expr {$c1 * 1e15}] c_pm_ff [expr {$c_pm * 1e15}] \
        full_scale_ns [expr {$c2 * [dict get $spec swing] / $iramp * 1e9}] \
        slope_pm_mv_ns [expr {$slope_pm * 1e-6}] slope_pr_mv_ns [expr {$slope_pm * $c1 / ($c1 + $c_pr) * 1e-6}] \
        ramp_supply_ua [expr {[dict get $spec ibias_ua] + $iramp * 1e6}]
}

# DEVICE LIST

heimap::netlist::define cscg_ramp {
    ports {IBIAS EN PM PR VDD VSS}
    devices {
        "bias diode and ramp mirror"         {bias_n         {IBIAS IBIAS VSS VSS}
                                              mirror_n       {rd IBIAS VSS VSS}}
        "enable into PM, else from VDD"      {enable_n       {PM EN rd VSS}
                                              idle_p         {rd EN VDD VDD}}
        "C1, top plate on PR"                {c1             {PR PM}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_ramp {
    columns {
        bias   {bias_n}
        mirror {mirror_n}
        enable {enable_n idle_p}
    }
    plate {device c1 bottom enable}
}

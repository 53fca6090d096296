namespace eval heimap::init {
    variable switch_length 0.13
    # A 0.5/1 um inverter delayed the PMOS gate enough to need a wider switch.
    variable inverter     {n 1.0 p 2.0}
    variable least_width  0.5
    variable width_limit  40.0
    # VINIT scan step
    variable level_step   0.005
    # Share of auto-zero
    variable phase_share  0.25
}

# Auto-zero phase in s
proc heimap::init::auto_zero {spec} {
    dict get [heimap::spec::phases $spec] auto_zero_end
}

# SETTLING

# Least conductance over VINIT
proc heimap::init::least_conductance {spec corner w} {
    variable level_step
    set vdd [heimap::corners::get $corner vdd]
    set vref [dict get $spec vref]
    set low [expr {$vref - [dict get $spec swing]}]
    set steps [expr {max(1, int(round(($vref - $low) / $level_step)))}]
    set least {}
    for {set k 0} {$k <= $steps} {incr k} {
        set v [expr {$low + $k * ($vref - $low) / $steps}]
        set g [heimap::sampler::tg_conductance $corner $vdd $v $w $w]
        if {$least eq {} || $g < [lindex $least 0]} { set least [list $g $v] }
    }
    return $least
}

# Exponential settling through the worst on-resistance
proc heimap::init::settling {spec sampler_figures corner w} {
    foreach key {c2_ff cpl_ff} {
        if {![dict exists $sampler_figures $key] || ![heimap::is_number [dict get $sampler_figures $key]]} {
            heimap::fail "the sampler's figures at $corner give no number $key"
        }
    }
    set load [expr {([dict get $sampler_figures c2_ff] + [dict get $sampler_figures cpl_ff]) * 1e-15}]
    lassign [least_conductance $spec $corner $w] g level
    set swing [dict get $spec swing]
    set quarter_lsb [expr {$swing / (1 << $heimap::sampler::lsb_bits) / 4.0}]
    list [expr {$load / $g * log($swing / $quarter_lsb)}] $level $g
}

proc heimap::init::settles {spec sampler_figures w} {
    variable phase_share
    set limit [expr {$phase_share * [auto_zero $spec]}]
    foreach corner [heimap::corners::signed] {
        if {![dict exists $sampler_figures $corner]} { heimap::fail "the sampler's figures hold no corner $corner" }
        if {[lindex [settling $spec [dict get $sampler_figures $corner] $corner $w] 0] > $limit} { return 0 }
    }
    return 1
}

# SIZING

proc heimap::init::devices {w} {
    variable switch_length
    variable inverter
    dict create \
        init_n [heimap::device sg13_lv_nmos $w $switch_length] \
        init_p [heimap::device sg13_lv_pmos $w $switch_length] \
        init_inverter_n [heimap::device sg13_lv_nmos [dict get $inverter n] $switch_length] \
        init_inverter_p [heimap::device sg13_lv_pmos [dict get $inverter p] $switch_length]
}

# Widths rise in 10 nm steps and round up to whole fingers, so the first
# that settles is the least that can be drawn. The sizing stops at the width
# limit and leaves the report to the settling invariant.
proc heimap::init::size {spec sampler_figures} {
    variable least_width
    variable width_limit
    variable switch_length
    set width $least_width
    while {1} {
        set drawn [dict get [heimap::device sg13_lv_nmos $width $switch_length] w]
        if {$drawn >= $width_limit || [settles $spec $sampler_figures $drawn]} break
        set width [expr {$drawn + 0.01}]
    }
    devices [expr {min($drawn, $width_limit)}]
}

# FIGURES AT ONE CORNER

proc heimap::init::figures {spec sizes sampler_figures corner} {
    variable phase_share
    lassign [settling $spec $sampler_figures $corner [dict get $sizes init_n w]] time level g
    dict create init_settle_ns [expr {$time * 1e9}] init_worst_vinit $level \
        init_ron_ohm [expr {1.0 / $g}] init_limit_ns [expr {$phase_share * [auto_zero $spec] * 1e9}]
}

# INVARIANTS

proc heimap::init::judge {all} {
    set lines {}
    dict for {corner figures} $all {
        if {![heimap::corners::get $corner signed]} continue
        set time [dict get $figures init_settle_ns]
        set limit [dict get $figures init_limit_ns]
        if {$time > $limit} {
            lappend lines [format "invariant settling violated at %s: the SW_INIT switch settles PL to a quarter LSB in %.2f ns at VINIT %.3f V, over the %.2f ns of a quarter of auto-zero" \
                $corner $time [dict get $figures init_worst_vinit] $limit]
        }
    }
    return $lines
}

# DEVICE LIST

heimap::netlist::define cscg_init {
    ports {SW_INIT VINIT PL VDD VSS}
    devices {
        "SW_INIT switch from VINIT to PL"    {init_n          {PL SW_INIT VINIT VSS}
                                              init_p          {PL init_b VINIT VDD}}
        "control inverter"                   {init_inverter_n {init_b SW_INIT VSS VSS}
                                              init_inverter_p {init_b SW_INIT VDD VDD}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_init {
    columns {
        inverter {init_inverter_n init_inverter_p}
        switch   {init_n init_p}
    }
}

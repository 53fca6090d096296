namespace eval heimap::ppm {
    # Each delay stage is a slow inverter, whose long PMOS charges a PMOS
    # capacitor, followed by a restoring inverter. Only the slow rising edge
    # sets dt, so the slow inverter's NMOS stays short and resets the stage
    # within a few hundred picoseconds.
    variable slow        {n {0.5 0.13} p {0.5 1.0}}
    variable restore     {n {0.5 0.13} p {1.0 0.13}}
    variable late        {n {1.0 0.13} p {2.0 0.13}}
    variable nor         {n {1.0 0.13} p {4.0 0.13}}
    variable load_length 2.0
    variable least_load  0.5
    # Load widths of the tables' delay chains
    variable load_widths {0.5 1.0 2.0 4.0 8.0}
    variable chain       3
    # The middle stage of each chain and the output gates have supplies of
    # their own, whose charge over the tables' 100 ns run is that of one
    # falling and one rising input, crowbar current included.
    variable charge_span 100e-9
    # The tables load PPM with about the sampler's steering gates. The NOR's
    # rising and falling delays grow together, so dt hardly follows the load.
    variable output_load 15e-15
    # All the extracted capacitance of each slow node, couplings included,
    # as read from the first extraction of the cell. Counted as load to
    # ground, it brought the prediction within 1% of the extracted window.
    variable wiring      4.4e-15
    variable window_limit 0.1
    variable cache [dict create]
}

# CHARACTERISATION CIRCUITS

proc heimap::ppm::card {name nodes model pair} {
    lassign $pair w l
    set device [heimap::device $model $w $l]
    format "%s %s %s w=%su l=%su ng=%s" $name $nodes $model [dict get $device w] [dict get $device l] [dict get $device nf]
}

proc heimap::ppm::inverter_cards {name in out sizes} {
    list [card ${name}n "$out $in vss vss" sg13_lv_nmos [dict get $sizes n]] \
         [card ${name}p "$out $in vdd vdd" sg13_lv_pmos [dict get $sizes p]]
}

# Subcircuits of the delay stage at each table width and of the output gates
proc heimap::ppm::table_subcircuits {} {
    variable slow
    variable restore
    variable late
    variable nor
    variable load_length
    variable load_widths
    set lines {}
    foreach width $load_widths index [indices $load_widths] {
        lappend lines ".subckt ppm_stage_$index in out vdd vss" \
            {*}[inverter_cards XS in slow $slow] \
            [card XC "vdd slow vdd vdd" sg13_lv_pmos [list $width $load_length]] \
            {*}[inverter_cards XR slow out $restore] .ends
    }
    lappend lines ".subckt ppm_output_gates pwm delayed ppm vdd vss" \
        {*}[inverter_cards XL delayed late $late] \
        [card XNA "ppm pwm vss vss" sg13_lv_nmos [dict get $nor n]] \
        [card XNB "ppm late vss vss" sg13_lv_nmos [dict get $nor n]] \
        [card XPB "stack late vdd vdd" sg13_lv_pmos [dict get $nor p]] \
        [card XPA "ppm pwm stack vdd" sg13_lv_pmos [dict get $nor p]] .ends
    return $lines
}

# A uniform chain of stages for each load width, fed by a unit inverter, and
# the output gates fed by two unit inverters. The chains stay low long enough
# for the slowest edge to cross every stage before the reset edge follows.
proc heimap::ppm::table_instances {vdd} {
    variable load_widths
    variable chain
    variable output_load
    set lines [list "VDL dl 0 pulse(0 $vdd 1n 50p 50p 80n 200n)" \
                    "VLT lt 0 pulse(0 $vdd 6n 50p 50p 80n 200n)"]
    set middle [expr {$chain - 1}]
    foreach width $load_widths index [indices $load_widths] {
        lappend lines "XDC$index dl c${index}_0 vinv 0 unit_inverter" "VST$index vst$index 0 $vdd"
        for {set stage 1} {$stage <= $chain} {incr stage} {
            set supply [expr {$stage == $middle ? "vst$index" : "vinv"}]
            lappend lines "XC${index}_$stage c${index}_[expr {$stage - 1}] c${index}_$stage $supply 0 ppm_stage_$index"
        }
    }
    lappend lines "XDP dl t_pwm vinv 0 unit_inverter" "XDL lt t_delayed vinv 0 unit_inverter" "VOG vog 0 $vdd" \
        "XOUT t_pwm t_delayed t_ppm vog 0 ppm_output_gates" "COUT t_ppm 0 [format %.4g $output_load]"
    return $lines
}

proc heimap::ppm::table_measures {half} {
    variable load_widths
    variable chain
    variable charge_span
    set middle [expr {$chain - 1}]
    set lines {}
    foreach width $load_widths index [indices $load_widths] {
        set in "v(c${index}_[expr {$middle - 1}])"
        set out "v(c${index}_$middle)"
        lappend lines "meas tran stage_fall_$index trig $in val=$half fall=1 targ $out val=$half fall=1" \
                      "meas tran stage_rise_$index trig $in val=$half rise=1 targ $out val=$half rise=1"
    }
    lappend lines "meas tran output_rise trig v(t_pwm) val=$half fall=1 targ v(t_ppm) val=$half rise=1" \
                  "meas tran output_fall trig v(t_delayed) val=$half fall=1 targ v(t_ppm) val=$half fall=1"

    # Charge that each supply delivers over the run, in which every input
    # falls and rises once
    foreach index [indices $load_widths] {
        lappend lines "meas tran stage_charge_$index integ i(vst$index) from=0 to=$charge_span"
    }
    lappend lines "meas tran output_charge integ i(vog) from=0 to=$charge_span"
    return $lines
}

proc heimap::ppm::table_vectors {} {
    variable load_widths
    variable chain
    set middle [expr {$chain - 1}]
    set vectors {v(t_pwm) v(t_delayed) v(t_ppm) i(vog)}
    foreach index [indices $load_widths] {
        lappend vectors "v(c${index}_[expr {$middle - 1}])" "v(c${index}_$middle)" "i(vst$index)"
    }
    return $vectors
}

proc heimap::ppm::table_names {} {
    variable load_widths
    set names {output_rise output_fall output_charge}
    foreach index [indices $load_widths] { lappend names stage_fall_$index stage_rise_$index stage_charge_$index }
    return $names
}

proc heimap::ppm::indices {items} {
    set numbers {}
    for {set index 0} {$index < [llength $items]} {incr index} { lappend numbers $index }
    return $numbers
}

# PREDICTION

# Capacitance per um of the PMOS load while the slow node rises to half VDD
proc heimap::ppm::load_per_width {corner} {
    variable load_length
    set vdd [heimap::corners::get $corner vdd]
    heimap::tables::lookup $corner sg13_lv_pmos cgg_w [expr {0.75 * $vdd}] 0 $load_length 0
}

# The wiring of a slow node counts as added load width.
proc heimap::ppm::figures {spec sizes corner} {
    variable wiring
    set width [expr {[dict get $sizes load1_p w] + $wiring / [load_per_width $corner]}]
    lassign [heimap::tables::delay_stage $corner $width] fall rise
    lassign [heimap::tables::output_gates $corner] output_rise output_fall
    set dt [expr {2.0 * $fall + $output_fall - $output_rise}]
    dict create ppm_stage_ns $fall ppm_reset_ns [expr {2.0 * $rise}] ppm_delay_ns $output_rise \
        dt_ns $dt window_fraction [expr {$dt * [dict get $spec update_rate_mhz] * 1e-3}]
}

proc heimap::ppm::devices {load} {
    variable slow
    variable restore
    variable late
    variable nor
    variable load_length
    set sizes [dict create]
    foreach stage {1 2} {
        foreach {prefix pair} [list slow $slow restore $restore] {
            dict set sizes ${prefix}${stage}_n [heimap::device sg13_lv_nmos {*}[dict get $pair n]]
            dict set sizes ${prefix}${stage}_p [heimap::device sg13_lv_pmos {*}[dict get $pair p]]
        }
        dict set sizes load${stage}_p [heimap::device sg13_lv_pmos $load $load_length]
    }
    dict set sizes late_n [heimap::device sg13_lv_nmos {*}[dict get $late n]]
    dict set sizes late_p [heimap::device sg13_lv_pmos {*}[dict get $late p]]
    foreach input {pwm late} {
        dict set sizes nor_${input}_n [heimap::device sg13_lv_nmos {*}[dict get $nor n]]
        dict set sizes nor_${input}_p [heimap::device sg13_lv_pmos {*}[dict get $nor p]]
    }
    return $sizes
}

# SIZING

# The load width that gives window_ns at tt, rounded up to the 10 nm grid
proc heimap::ppm::size {spec} {
    variable load_widths
    variable least_load
    variable wiring
    set target [dict get $spec window_ns]
    # Rounding up to the grid must keep the widest trial inside the tables.
    set widest [expr {[lindex $load_widths end] - $wiring / [load_per_width tt] - 0.1}]
    set function [list apply {{spec width} {
        dict get [heimap::ppm::figures $spec [heimap::ppm::devices $width] tt] dt_ns
    }} $spec]
    set shortest [{*}$function $least_load]
    set longest [{*}$function $widest]
    if {$target < $shortest || $target > $longest} {
        heimap::fail [format "specification: window_ns %s lies outside the %.2f to %.2f ns that the delay stages give at tt" \
            $target $shortest $longest]
    }
    devices [heimap::solve $function $least_load $widest $target "delay-stage load width"]
}

# The sizes and the window of every corner in ns for a specification, made
# once, since the other cells' sizing loops ask for the window many times
proc heimap::ppm::sized {spec} {
    variable cache
    if {![dict exists $cache $spec]} {
        set sizes [size $spec]
        set windows [dict map {corner figures} [all_figures $spec $sizes] { dict get $figures dt_ns }]
        dict set cache $spec [list $sizes $windows]
    }
    dict get $cache $spec
}

# The sampling window at a corner in seconds, for the sizing of the other cells
proc heimap::ppm::window {corner spec} {
    lassign [sized $spec] sizes windows
    expr {[dict get $windows $corner] * 1e-9}
}

proc heimap::ppm::all_figures {spec sizes} {
    set all [dict create]
    foreach corner [heimap::corners::names] {
        dict set all $corner [figures $spec $sizes $corner]
    }
    return $all
}

# INVARIANTS

# The window at the slowest corner against a tenth of the cycle, as one line
# where it fails and nothing where it holds
proc heimap::ppm::window_fault {windows rate_mhz} {
    variable window_limit
    if {![dict size $windows]} { heimap::fail "no sampling window was predicted" }
    lassign [heimap::greatest $windows] corner dt
    set fraction [expr {$dt * $rate_mhz * 1e-3}]
    if {$fraction < $window_limit} { return {} }
    format "invariant window_fraction violated at %s: dt %.2f ns takes %.3f of the %.1f ns cycle, not under %.1f" \
        $corner $dt $fraction [expr {1e3 / $rate_mhz}] $window_limit
}

proc heimap::ppm::judge {spec all} {
    set windows [dict map {corner figures} $all { dict get $figures dt_ns }]
    set fault [window_fault $windows [dict get $spec update_rate_mhz]]
    expr {$fault eq {} ? {} : [list $fault]}
}

# DEVICE LIST

heimap::netlist::define cscg_ppm {
    ports {PWM PPM VDD VSS}
    devices {
        "first delay stage"                  {slow1_n        {slow1 PWM VSS VSS}
                                              slow1_p        {slow1 PWM VDD VDD}
                                              load1_p        {VDD slow1 VDD VDD}
                                              restore1_n     {delayed1 slow1 VSS VSS}
                                              restore1_p     {delayed1 slow1 VDD VDD}}
        "second delay stage"                 {slow2_n        {slow2 delayed1 VSS VSS}
                                              slow2_p        {slow2 delayed1 VDD VDD}
                                              load2_p        {VDD slow2 VDD VDD}
                                              restore2_n     {delayed2 slow2 VSS VSS}
                                              restore2_p     {delayed2 slow2 VDD VDD}}
        "inverter of the delayed edge"       {late_n         {late delayed2 VSS VSS}
                                              late_p         {late delayed2 VDD VDD}}
        "NOR of PWM and the late edge"       {nor_pwm_n      {PPM PWM VSS VSS}
                                              nor_late_n     {PPM late VSS VSS}
                                              nor_late_p     {stack late VDD VDD}
                                              nor_pwm_p      {PPM PWM stack VDD}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_ppm {
    columns {
        nor_late_p {nor_late_p}
        nor_late_n {nor_late_n}
        nor_pwm    {nor_pwm_n nor_pwm_p}
        slow1      {slow1_n slow1_p}
        load1      {load1_p}
        restore1   {restore1_n restore1_p}
        slow2      {slow2_n slow2_p}
        load2      {load2_p}
        restore2   {restore2_n restore2_p}
        late       {late_n late_p}
    }
}

namespace eval heimap::supply {
    # The supply bench holds one gate level per cycle for 16 cycles, in
    # bit-reversed order over levels spread evenly across the gate range.
    # SW_INIT sets the first cycle's step to half the swing.
    variable order {0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15}
    variable init_step 0.5

    # The bias copy repeats IBIAS into its PMOS mirror and once more into
    # the comparator's bias diode. Until the tool sizes it, its prototype
    # copies the ramp's diode twice and mirrors through two PMOS of these
    # sizes.
    variable bias_mirror {w 2.0 l 4.0}

    # The gating logic is not sized by the tool yet. Its prototype holds
    # these widths of 0.13 um devices.
    variable logic_widths {sg13_lv_nmos 12.5 sg13_lv_pmos 15.0}
    variable logic_length 0.13

    # Gates that the gating logic and the sampler's control inverters drive,
    # and their drains, each swinging once each way per cycle
    variable driven {
        cscg_sampler {
            gates  {s1_n s1_p s2_n s2_p steer_p dump_n s1_inverter_n s1_inverter_p s2_inverter_n s2_inverter_p}
            drains {ppm_inverter_n ppm_inverter_p s1_inverter_n s1_inverter_p s2_inverter_n s2_inverter_p}
        }
        cscg_ramp {
            gates  {enable_n idle_p}
            drains {}
        }
        cscg_ppm {
            gates  {slow1_n slow1_p nor_pwm_n nor_pwm_p}
            drains {}
        }
    }
    # Gates on PPM_OUT, which the PPM generator's NOR drives
    variable ppm_load {cscg_sampler {steer_n dump_p ppm_inverter_n ppm_inverter_p}}

    # Charge per cycle of the gating logic and the sampler's control
    # inverters over C V of their own devices and the nodes above. The
    # latches fight their feedback as they flip, several nodes swing twice a
    # cycle, and the control inverters see the slow edges of S1 and S2, so
    # C V alone reads less than half. The factors were measured on the
    # prototype logic with the default sampler's switches as its loads,
    # driven through two cycles of the timing budget with the decision at
    # 65 ns, as test supply-4.3 repeats at tt. At ff and 125 C the devices'
    # leakage over the cycle raises the factor.
    variable logic_factor {tt 2.30 ss 2.34 ff 2.42 ss_cold 2.24 ff_hot 2.88}

    # Gates on the comparator's OUT in the prototype logic, those of
    # waiting_out_n and waiting_out_p in the sized cell
    variable out_gates {sg13_lv_nmos 0.5 sg13_lv_pmos 0.5}
}

# The gate levels of the supply bench in the order that it holds them
proc heimap::supply::levels {spec} {
    variable order
    lassign [dict get $spec gate_range] bottom top
    set last [expr {[llength $order] - 1}]
    lmap index $order { format %.4f [expr {$bottom + ($top - $bottom) * $index / double($last)}] }
}

# SAMPLING SOURCE

# Mean current of the sampling source over the levels, drawn from VREF
# through the dump switch or through C2 and S1
proc heimap::supply::source_mean {corner spec sampler_sizes} {
    set width [dict get $sampler_sizes source w]
    set total 0.0
    set levels [levels $spec]
    foreach level $levels {
        set total [expr {$total + [heimap::sampler::source_current $corner $spec $width $level [dict get $spec vref]]}]
    }
    expr {$total / [llength $levels]}
}

# The sample of each level: the source's current while PL falls by half the
# sample and S1 and the steering switch take their drops, and the step that
# it leaves on C2, as {current step}
proc heimap::supply::samples {corner spec sampler_sizes figures} {
    set vdd [heimap::corners::get $corner vdd]
    set vref [dict get $spec vref]
    set width [dict get $sampler_sizes source w]
    set dt [expr {[dict get $figures dt_ns] * 1e-9}]
    set plate [expr {([dict get $figures c2_ff] + [dict get $figures cpl_ff]) * 1e-15}]
    set switches [expr {1.0 / [heimap::sampler::tg_conductance $corner $vdd $vref [dict get $sampler_sizes s1_n w] [dict get $sampler_sizes s1_p w]]}]
    set found {}
    foreach level [levels $spec] {
        set current [heimap::sampler::source_current $corner $spec $width $level $vref]
        set step [expr {$current * $dt / $plate}]
        for {set pass 0} {$pass < 4} {incr pass} {
            set low [expr {$vref - $step / 2.0}]
            set steering [expr {1.0 / [heimap::sampler::tg_conductance $corner $vdd $low [dict get $sampler_sizes steer_n w] [dict get $sampler_sizes steer_p w]]}]
            set current [heimap::sampler::source_current $corner $spec $width $level [expr {max(0.0, $low - $current * ($switches + $steering))}]]
            set step [expr {$current * $dt / $plate}]
        }
        lappend found [list $current $step]
    }
    return $found
}

# The supply bench's cycles as {pulse drop}: the first pulse from SW_INIT,
# each later one from the sample of the cycle before, T = T0 + C2 Vs / Iramp,
# and the drop of PM under VREF while S1 carries the cycle's own sample
proc heimap::supply::pulses {corner spec sampler_sizes figures} {
    variable init_step
    set vdd [heimap::corners::get $corner vdd]
    set s1 [heimap::sampler::tg_conductance $corner $vdd [dict get $spec vref] [dict get $sampler_sizes s1_n w] [dict get $sampler_sizes s1_p w]]
    set swing [dict get $spec swing]
    set pedestal [expr {[dict get $figures restart_pulse_ns] * 1e-9}]
    set full [expr {[dict get $figures full_scale_ns] * 1e-9}]
    set step [expr {$init_step * $swing}]
    set found {}
    foreach sample [samples $corner $spec $sampler_sizes $figures] {
        lassign $sample current next
        lappend found [list [expr {$pedestal + $full * $step / $swing}] [expr {$current / $s1}]]
        set step $next
    }
    return $found
}

# BIAS COPY

# The copy's devices: the sized cell where it exists, else the prototype
proc heimap::supply::bias_devices {sizes} {
    variable bias_mirror
    if {[dict exists $sizes cscg_bias]} { return [dict get $sizes cscg_bias] }
    set diode [dict get $sizes cscg_ramp bias_n]
    set p [heimap::device sg13_lv_pmos [dict get $bias_mirror w] [dict get $bias_mirror l]]
    dict create copy_n $diode source_diode_p $p source_p $p diode_n $diode
}

# Gate voltage of a diode-connected sized device at a current
proc heimap::supply::diode_voltage {corner device current} {
    heimap::solve [list apply {{corner device v} {
        heimap::comparator::drawn $corner $device $v $v
    }} $corner $device] 0.05 1.3 $current "[dict get $device model] diode voltage at $corner"
}

# The copy's two currents from VDD, the comparator's bias line and that
# line's conductance and capacitance outside the comparator
proc heimap::supply::bias_copy {spec sizes corner} {
    set vdd [heimap::corners::get $corner vdd]
    set devices [bias_devices $sizes]
    foreach name {copy_n source_diode_p source_p diode_n} {
        if {![dict exists $devices $name]} { heimap::fail "the bias copy has no device $name" }
    }
    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set vbias [diode_voltage $corner [dict get $sizes cscg_ramp bias_n] $ibias]
    set copy [heimap::comparator::drawn $corner [dict get $devices copy_n] $vbias $vbias]
    for {set pass 0} {$pass < 6} {incr pass} {
        set vsg [diode_voltage $corner [dict get $devices source_diode_p] $copy]
        set copy [heimap::comparator::drawn $corner [dict get $devices copy_n] $vbias [expr {$vdd - $vsg}]]
    }
    set diode [dict get $devices diode_n]
    set source [dict get $devices source_p]
    set output $copy
    for {set pass 0} {$pass < 6} {incr pass} {
        set nbias [diode_voltage $corner $diode $output]
        set output [heimap::comparator::drawn $corner $source $vsg [expr {$vdd - $nbias}]]
    }
    set l [dict get $diode l]
    set w [dict get $diode w]
    set gm [expr {$output * [heimap::tables::lookup $corner sg13_lv_nmos gm_id $nbias $nbias $l 0]}]
    set gds [expr {$w * [heimap::tables::lookup $corner sg13_lv_nmos gds_w $nbias $nbias $l 0] +
        [dict get $source w] * [heimap::tables::lookup $corner sg13_lv_pmos gds_w $vsg [expr {$vdd - $nbias}] [dict get $source l] 0]}]
    set c [expr {$w * ([heimap::tables::lookup $corner sg13_lv_nmos cgg_w $nbias $nbias $l 0] + [heimap::tables::lookup $corner sg13_lv_nmos cgsol_w $nbias $nbias $l 0] +
        [heimap::tables::lookup $corner sg13_lv_nmos cjd_w 0 $nbias $l 0]) +
        [dict get $source w] * [heimap::tables::lookup $corner sg13_lv_pmos cjd_w 0 [expr {$vdd - $nbias}] [dict get $source l] 0]}]
    dict create nbias $nbias line_conductance [expr {$gm + $gds}] line_capacitance $c supply [expr {$copy + $output}] \
        grid_bias [heimap::ramp::bias_voltage $corner $spec [dict get $sizes cscg_ramp]]
}

# SWITCHING

# Gate capacitance per um at full drive, or drain junction per um at half
# the supply
proc heimap::supply::capacitance {corner model quantity vdd length} {
    if {$quantity eq "cgg_w"} {
        return [heimap::tables::lookup $corner $model cgg_w $vdd 0 $length 0]
    }
    heimap::tables::lookup $corner $model cjd_w 0 [expr {$vdd / 2.0}] $length 0
}

proc heimap::supply::device_capacitance {corner sizes cell names quantity} {
    set vdd [heimap::corners::get $corner vdd]
    set total 0.0
    foreach name $names {
        if {[catch {dict get $sizes $cell $name} device]} {
            heimap::fail "sizes hold no $name of $cell"
        }
        set total [expr {$total + [dict get $device w] * [capacitance $corner [dict get $device model] $quantity $vdd [dict get $device l]]}]
    }
    return $total
}

# The gating logic's devices: the sized cell where it exists, else the
# prototype's widths. The stand-in cell of the whole-cell netlist is no
# logic, so it does not count.
proc heimap::supply::logic_devices {sizes} {
    variable logic_widths
    variable logic_length
    if {[dict exists $sizes cscg_logic] &&
        !([llength [info commands ::heimap::standin::sizes]] && [dict get $sizes cscg_logic] eq [dict get [heimap::standin::sizes] cscg_logic])} {
        return [dict get $sizes cscg_logic]
    }
    dict map {model width} $logic_widths { dict create model $model w $width l $logic_length nf 1 }
}

# Gate and drain capacitance that the gating logic and the sampler's
# control inverters charge from VDD once per cycle
proc heimap::supply::driven_capacitance {corner sizes} {
    variable driven
    set total 0.0
    dict for {cell parts} $driven {
        set total [expr {$total + [device_capacitance $corner $sizes $cell [dict get $parts gates] cgg_w] +
            [device_capacitance $corner $sizes $cell [dict get $parts drains] cjd_w]}]
    }
    set logic [dict create cscg_logic [logic_devices $sizes]]
    set names [dict keys [dict get $logic cscg_logic]]
    expr {$total + [device_capacitance $corner $logic cscg_logic $names cgg_w] + [device_capacitance $corner $logic cscg_logic $names cjd_w]}
}

# Charge per cycle of the PPM generator from the tables: two delay stages
# at their load with its wiring, the second driving the late inverter where
# the tables' stage drives another stage, and the output gates with the
# sampler's steering gates on PPM_OUT in place of the tables' load
proc heimap::supply::ppm_charge {corner sizes} {
    variable ppm_load
    set vdd [heimap::corners::get $corner vdd]
    set ppm [dict get $sizes cscg_ppm]
    set width [expr {[dict get $ppm load1_p w] + $heimap::ppm::wiring / [heimap::ppm::load_per_width $corner]}]
    set stage [heimap::tables::stage_charge $corner $width]
    set stages [expr {2.0 * $stage + $vdd * ([device_capacitance $corner $sizes cscg_ppm {late_n late_p} cgg_w] -
        [device_capacitance $corner $sizes cscg_ppm {slow2_n slow2_p} cgg_w])}]
    set load [dict get $ppm_load cscg_sampler]
    set output [expr {[heimap::tables::output_charge $corner] + $vdd * ([device_capacitance $corner $sizes cscg_sampler $load cgg_w] - $heimap::ppm::output_load)}]
    expr {$stages + $output}
}

# Gate capacitance on the comparator's OUT
proc heimap::supply::out_load {corner sizes} {
    variable out_gates
    variable logic_length
    set logic [logic_devices $sizes]
    if {[dict exists $logic waiting_out_n] && [dict exists $logic waiting_out_p]} {
        return [device_capacitance $corner [dict create cscg_logic $logic] cscg_logic {waiting_out_n waiting_out_p} cgg_w]
    }
    set vdd [heimap::corners::get $corner vdd]
    expr {[dict get $out_gates sg13_lv_nmos] * [capacitance $corner sg13_lv_nmos cgg_w $vdd $logic_length] +
        [dict get $out_gates sg13_lv_pmos] * [capacitance $corner sg13_lv_pmos cgg_w $vdd $logic_length]}
}

# Switching current of the PPM generator, the gating logic and the
# sampler's control inverters
proc heimap::supply::switching {corner spec sizes} {
    variable logic_factor
    set vdd [heimap::corners::get $corner vdd]
    set rate [expr {[dict get $spec update_rate_mhz] * 1e6}]
    if {![dict exists $logic_factor $corner]} { heimap::fail "no charge factor of the gating logic at $corner" }
    set logic [expr {[dict get $logic_factor $corner] * [driven_capacitance $corner $sizes] * $vdd}]
    set ppm [ppm_charge $corner $sizes]
    dict create ppm_supply_ua [expr {$ppm * $rate * 1e6}] logic_supply_ua [expr {$logic * $rate * 1e6}] \
        switching_supply_ua [expr {($ppm + $logic) * $rate * 1e6}]
}

# TOTAL

# The mean current that VDD, VREF and IBIAS deliver together. The ramp's
# figure holds IBIAS, and its mirror runs all the time, from PM during the
# pulse and from VDD through the idle switch otherwise.
proc heimap::supply::figures {spec sizes corner figures} {
    set source [expr {[source_mean $corner $spec [dict get $sizes cscg_sampler]] * 1e6}]
    set bias [bias_copy $spec $sizes $corner]
    set load [out_load $corner $sizes]
    set comparator [heimap::comparator::supply_current $spec [dict get $sizes cscg_comparator] \
        $bias $corner $figures [pulses $corner $spec [dict get $sizes cscg_sampler] $figures] $load]
    set switching [switching $corner $spec $sizes]
    set parts [dict create comparator [dict get $comparator comparator_supply_ua] ramp [dict get $figures ramp_supply_ua] \
        bias [expr {[dict get $bias supply] * 1e6}] source $source switching [dict get $switching switching_supply_ua]]
    set total 0.0
    dict for {name value} $parts { set total [expr {$total + $value}] }
    dict merge $comparator $switching [dict create source_supply_ua $source bias_supply_ua [dict get $parts bias] \
        nbias [dict get $bias nbias] supply_ua $total]
}

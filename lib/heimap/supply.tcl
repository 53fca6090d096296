namespace eval heimap::supply {
    # The supply bench holds one gate level per cycle for 16 cycles, in
    # bit-reversed order over levels spread evenly across the gate range.
    variable order {0 8 4 12 2 10 6 14 1 9 5 13 3 11 7 15}
    # The bias copy repeats IBIAS once into its PMOS mirror and once more
    # into the comparator's bias diode, both 1:1.
    variable bias_copies 2
    # The gating logic is not sized by the tool yet. Its prototype holds
    # these widths of 0.13 um devices, each gate and drain of which swings
    # once each way per cycle.
    variable logic_widths {sg13_lv_nmos 12.5 sg13_lv_pmos 15.0}
    variable logic_length 0.13
    # Devices whose gate or drain swings from rail to rail once each way per
    # cycle, driven from VDD by the PPM generator and the gating logic
    variable switched {
        cscg_ppm {
            gates  {slow1_n slow1_p load1_p restore1_n restore1_p slow2_n slow2_p load2_p restore2_n restore2_p
                    late_n late_p nor_pwm_n nor_pwm_p nor_late_n nor_late_p}
            drains {slow1_n slow1_p restore1_n restore1_p slow2_n slow2_p restore2_n restore2_p
                    late_n late_p nor_pwm_n nor_pwm_p nor_late_n nor_late_p}
        }
        cscg_sampler {
            gates  {steer_n steer_p dump_n dump_p s1_n s1_p s2_n s2_p
                    ppm_inverter_n ppm_inverter_p s1_inverter_n s1_inverter_p s2_inverter_n s2_inverter_p}
            drains {ppm_inverter_n ppm_inverter_p s1_inverter_n s1_inverter_p s2_inverter_n s2_inverter_p}
        }
        cscg_ramp {
            gates  {enable_n idle_p}
            drains {}
        }
    }
}

# The gate levels of the supply bench in the order that it holds them
proc heimap::supply::levels {spec} {
    variable order
    lassign [dict get $spec gate_range] bottom top
    set last [expr {[llength $order] - 1}]
    lmap index $order { format %.4f [expr {$bottom + ($top - $bottom) * $index / double($last)}] }
}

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

# Gate and drain capacitance that VDD charges once per cycle
proc heimap::supply::switched_capacitance {corner sizes} {
    variable switched
    variable logic_widths
    variable logic_length
    set vdd [heimap::corners::get $corner vdd]
    set total 0.0
    dict for {cell parts} $switched {
        foreach part {gates drains} quantity {cgg_w cjd_w} {
            foreach name [dict get $parts $part] {
                if {[catch {dict get $sizes $cell $name} device]} {
                    heimap::fail "sizes hold no $name of $cell"
                }
                set total [expr {$total + [dict get $device w] * [capacitance $corner [dict get $device model] $quantity $vdd [dict get $device l]]}]
            }
        }
    }
    dict for {model width} $logic_widths {
        foreach quantity {cgg_w cjd_w} {
            set total [expr {$total + $width * [capacitance $corner $model $quantity $vdd $logic_length]}]
        }
    }
    return $total
}

# Gate capacitance per um at full drive, or drain junction per um at half
# the supply
proc heimap::supply::capacitance {corner model quantity vdd length} {
    if {$quantity eq "cgg_w"} {
        return [heimap::tables::lookup $corner $model cgg_w $vdd 0 $length 0]
    }
    heimap::tables::lookup $corner $model cjd_w 0 [expr {$vdd / 2.0}] $length 0
}

# The mean current that VDD, VREF and IBIAS deliver together. The ramp's
# figure holds IBIAS, the comparator's holds I1 alone, and the mirror runs
# all the time, from PM during the pulse and from VDD through the idle
# switch otherwise.
proc heimap::supply::figures {spec sizes corner figures} {
    variable bias_copies
    set vdd [heimap::corners::get $corner vdd]
    set rate [expr {[dict get $spec update_rate_mhz] * 1e6}]
    set source [expr {[source_mean $corner $spec [dict get $sizes cscg_sampler]] * 1e6}]
    set bias [expr {$bias_copies * [dict get $spec ibias_ua]}]
    set switching [expr {[switched_capacitance $corner $sizes] * $vdd * $rate * 1e6}]
    set parts [dict create comparator [dict get $figures comparator_supply_ua] ramp [dict get $figures ramp_supply_ua] \
        bias $bias source $source switching $switching]
    set total 0.0
    dict for {name value} $parts { set total [expr {$total + $value}] }
    dict create source_supply_ua $source bias_supply_ua $bias switching_supply_ua $switching supply_ua $total
}

source [file join [file dirname [file normalize [info script]]] cycles.tcl]
source [file join [file dirname [file normalize [info script]]] sampler.tcl]

namespace eval cases {
    # ONE PULSE PER CYCLE
    # SW_INIT sets each cycle's step, in units of swing, so that its pulse
    # and sample end well before the step on PM.
    variable pulse_steps {0.5 0.2 0.05}
    # VREF rises by a third of an LSB at this share of each cycle, while
    # SW_COMP is still high, and falls back as the next cycle starts. S1
    # holds PM at VREF after the sample, so PM and, through C1, PR take the
    # step and keep it.
    variable kick_lsb 0.3
    variable kick_share 0.75

    # RESTART FROM A ZERO SAMPLE
    # The first cycle starts from SW_INIT at half the swing and samples at
    # the bottom of the gate range. The next three run on from there with the
    # middle of the gate range, without SW_INIT.
    variable restart_step 0.5
    variable restart_cycles 3

    # RELEASE STEPS
    # The first cycle starts from SW_INIT at half the swing, the second runs
    # on without it. Both sample at the bottom of the gate range.
    variable release_init 0.5
    # A control edge runs from 90% to 10% of the supply. The switch's own
    # inverter turns the PMOS half off this much later.
    variable inverter_lag 0.1e-9
    # The step is read this far from the next edge of the cell at most.
    variable longest_lag 2.5e-9
    variable least_lag 1.0e-9
    variable clearance 0.2e-9

    # STEP IN THE HOLD
    # The sample is read once the steering release has settled and again
    # just before S1 opens in the next cycle.
    variable hold_settle 2.5e-9
    variable hold_guard 1.0e-9
}

# ONE PULSE PER CYCLE

proc cases::pulse_plan {spec period} {
    variable pulse_steps
    variable kick_lsb
    variable kick_share
    set count [llength $pulse_steps]
    set vref [dict get $spec vref]
    set kick [expr {$vref + $kick_lsb * [dict get $spec swing] / (1 << $heimap::sampler::lsb_bits)}]
    set changes {}
    foreach index [cycles::indices $count] {
        lappend changes [list [expr {($index + $kick_share) * $period}] [format %.6g $kick]]
        if {$index < $count - 1} { lappend changes [list [expr {($index + 1) * $period}] $vref] }
    }
    set init [dict create]
    foreach step $pulse_steps index [cycles::indices $count] {
        dict set init $index [format %.6g [expr {$vref - $step * [dict get $spec swing]}]]
    }
    dict create count $count vnon [lrepeat $count [lindex [dict get $spec gate_range] 0]] init $init \
        vref [cycles::pwl $vref $changes]
}

# Pulses of each cycle beyond one PWM_OUT and one PPM_OUT pulse, and those
# missing, summed over the cycles
proc cases::extra_pulses {cycles} {
    set extra 0
    foreach cycle $cycles {
        foreach pulses $cycle { incr extra [expr {abs([llength $pulses] - 1)}] }
    }
    return $extra
}

# The most pulses of either output in one cycle
proc cases::most_pulses {cycles} {
    set most 0
    foreach cycle $cycles {
        foreach pulses $cycle { set most [expr {max($most, [llength $pulses])}] }
    }
    return $most
}

# The first PWM_OUT and PPM_OUT pulse of each cycle must end before the step
# on PM, or the case tests nothing.
proc cases::before_kick {cycles period} {
    variable kick_share
    foreach cycle $cycles index [cycles::indices [llength $cycles]] {
        set kick [expr {($index + $kick_share) * $period}]
        foreach pulses $cycle output {PWM_OUT PPM_OUT} {
            if {[llength $pulses] && [lindex $pulses 0 1] >= $kick} {
                heimap::fail [format "the first %s pulse of cycle %d ends at %.2f ns, after the step on PM at %.2f ns" \
                    $output [expr {$index + 1}] [expr {([lindex $pulses 0 1] - $index * $period) * 1e9}] [expr {$kick_share * $period * 1e9}]]
            }
        }
    }
}

# RESTART FROM A ZERO SAMPLE

proc cases::restart_plan {spec} {
    variable restart_step
    variable restart_cycles
    lassign [dict get $spec gate_range] bottom top
    set middle [format %.6g [expr {($bottom + $top) / 2.0}]]
    dict create count [expr {$restart_cycles + 1}] vnon [concat $bottom [lrepeat $restart_cycles $middle]] \
        init [dict create 0 [format %.6g [expr {[dict get $spec vref] - $restart_step * [dict get $spec swing]}]]]
}

# {cycle margin} of the least PWM_OUT width less the window, over a list of
# widths, the cycles counted from one
proc cases::restart_margin {widths window} {
    if {![llength $widths]} { heimap::fail "no pulse followed the zero sample" }
    set least {}
    foreach width $widths index [cycles::indices [llength $widths]] {
        set margin [expr {$width - $window}]
        if {$least eq {} || $margin < [lindex $least 1]} { set least [list [expr {$index + 1}] $margin] }
    }
    return $least
}

# RELEASE STEPS

proc cases::release_plan {spec inner} {
    variable release_init
    set bottom [lindex [dict get $spec gate_range] 0]
    dict create count 2 vnon [list $bottom $bottom] \
        init [dict create 0 [format %.6g [expr {[dict get $spec vref] - $release_init * [dict get $spec swing]}]]] \
        vectors [lmap net {PM PL S1 S2} { format "v(%s)" [dict get $inner $net] }]
}

# The first edge of a column after a time, as {start end}: a fall from 90%
# to 10% of the supply, or a rise from 10% to 90%
proc cases::edge {rows column after vdd direction} {
    set levels [expr {$direction eq "fall" ? [list 0.9 0.1] : [list 0.1 0.9]}]
    set times {}
    foreach share $levels {
        set found {}
        foreach crossing [bench::crossings $rows $column [expr {$share * $vdd}]] {
            lassign $crossing time rising
            if {$time > $after && $rising == ($direction eq "rise")} {
                set found $time
                break
            }
        }
        if {$found eq {}} {
            heimap::fail [format "column %d has no %s through %.0f%% of the supply after %.3f ns" $column $direction [expr {$share * 100}] [expr {$after * 1e9}]]
        }
        lappend times $found
        set after $found
    }
    return $times
}

# The timing of release_step for an edge and the next edge of the cell
proc cases::release_timing {name edge next} {
    variable inverter_lag
    variable longest_lag
    variable least_lag
    variable clearance
    lassign $edge start end
    set span [expr {$end - $start + $inverter_lag}]
    set lag [expr {min($longest_lag, $next - $start - $span - $clearance)}]
    if {$lag < $least_lag} {
        heimap::fail [format "the %s release leaves %.2f ns before the next edge of the cell, under the %.1f ns that its step needs" \
            $name [expr {$lag * 1e9}] [expr {$least_lag * 1e9}]]
    }
    dict create edge $span lag $lag
}

# Release steps of a record as a dict of name to step in LSB. Columns are
# time, PWM_OUT, PPM_OUT, PM, PL, S1 and S2. S1 opens after auto-zero in the
# second cycle, and S2 and the steering switch open in both.
proc cases::release_steps {rows period vdd lsb} {
    set state [lmap row $rows { list [lindex $row 0] [expr {[lindex $row 3] - [lindex $row 4]}] }]
    lassign [cycles::phase SW_RST $period] - reset_end
    lassign [cycles::phase SW_STT $period] start_rise
    lassign [cycles::phase SW_INV $period] hold_rise
    set steps [dict create]

    set base $period
    set s1 [edge $rows 5 [expr {$base + $reset_end - 1e-9}] $vdd fall]
    set s2_close [lindex [edge $rows 6 [lindex $s1 1] $vdd rise] 0]
    dict set steps s1 [release_step $state s1 $s1 $s2_close $lsb]

    foreach index {0 1} {
        set base [expr {$index * $period}]
        set s2 [edge $rows 6 [expr {$base + $start_rise + 1e-9}] $vdd fall]
        set steer [edge $rows 2 [lindex $s2 1] $vdd fall]
        dict set steps s2_[expr {$index + 1}] [release_step $state s2 $s2 [lindex $steer 0] $lsb]
        dict set steps steer_[expr {$index + 1}] [release_step $state steer $steer [expr {$base + $hold_rise}] $lsb]
    }
    return $steps
}

proc cases::release_step {state name edge next lsb} {
    set timing [release_timing $name $edge $next]
    dict get [sampler::release_step $state $name [lindex $edge 0] $lsb $timing] step
}

# STEP IN THE HOLD

# The change of V(PM) - V(PL) in LSB while the sample is held, as {hold
# auto_zero from middle to}. The hold runs from the settled steering release
# of the first cycle to just before SW_INV falls, and takes in the logic's
# edges at SW_INV and the PPM generator restoring its delay stages. The
# auto-zero step runs on from there to just before S1 opens in the second
# cycle, where I1's input swings through C1 while S1 holds PM. Columns are
# those of the release record.
proc cases::hold_step {rows period vdd lsb} {
    variable hold_settle
    variable hold_guard
    lassign [cycles::phase SW_STT $period] start_rise
    lassign [cycles::phase SW_RST $period] - reset_end
    lassign [cycles::phase SW_INV $period] - hold_fall
    set s2 [edge $rows 6 [expr {$start_rise + 1e-9}] $vdd fall]
    set steer [edge $rows 2 [lindex $s2 1] $vdd fall]
    set s1 [edge $rows 5 [expr {$period + $reset_end - 1e-9}] $vdd fall]
    set from [expr {[lindex $steer 1] + $hold_settle}]
    set middle [expr {$hold_fall - $hold_guard}]
    set to [expr {[lindex $s1 0] - $hold_guard}]
    if {$middle <= $from} {
        heimap::fail [format "the hold from %.2f ns to %.2f ns is empty" [expr {$from * 1e9}] [expr {$middle * 1e9}]]
    }
    set state [lmap row $rows { list [lindex $row 0] [expr {[lindex $row 3] - [lindex $row 4]}] }]
    set values [lmap time [list $from $middle $to] { bench::value_at $state 1 $time }]
    lassign $values first held last
    list [expr {($held - $first) / $lsb}] [expr {($last - $held) / $lsb}] $from $middle $to
}

# MAIN

proc cases::run {mode} {
    set settings [bench::settings]
    set vdd [dict get $settings vdd]
    set spec [bench::specification $bench::predicted]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set window [expr {[dict get [bench::prediction $bench::predicted $corner {dt_ns}] dt_ns] * 1e-9}]
    set period [cycles::period [bench::rate $spec]]
    set text [heimap::read_file [dict get $settings netlist]]
    set ports [cycles::ports $text $cycles::cell]
    set lsb [expr {[dict get $spec swing] / (1 << $heimap::sampler::lsb_bits)}]

    if {$mode eq "release"} {
        # RELEASE STEPS
        set inner [dict create]
        foreach net {PM PL S1 S2} { dict set inner $net [cycles::inner $text $net] }
        set plan [release_plan $spec $inner]
        set rows [cycles::simulate $settings $spec $ports $period $plan release "release steps of $cycles::cell"]
        set steps [release_steps $rows $period $vdd $lsb]
        dict for {name step} $steps { bench::figure injection_own_${name}_lsb $step }
        set largest [sampler::largest_step $steps]
        bench::figure injection_own_lsb [expr {abs([lindex $largest 1])}]
        cycles::account
        return
    }
    if {$mode ne "cases"} { heimap::fail "whole_cases takes cases or release, not $mode" }

    # ONE PULSE PER CYCLE
    set plan [pulse_plan $spec $period]
    set rows [cycles::simulate $settings $spec $ports $period $plan one_pulse "one pulse per cycle of $cycles::cell"]
    set found [cycles::pulses $rows $period [dict get $plan count] $vdd]
    foreach cycle $found index [cycles::indices [llength $found]] {
        puts stdout [format "one pulse, cycle %d: %d PWM_OUT and %d PPM_OUT pulses" [expr {$index + 1}] {*}[lmap pulses $cycle { llength $pulses }]]
    }
    before_kick $found $period

    # STEP IN THE HOLD
    set inner [dict create]
    foreach net {PM PL S1 S2} { dict set inner $net [cycles::inner $text $net] }
    set rows [cycles::simulate $settings $spec $ports $period [release_plan $spec $inner] hold "step in the hold of $cycles::cell"]
    lassign [hold_step $rows $period $vdd $lsb] hold auto_zero from middle to
    puts stdout [format "hold: V(PM) - V(PL) moves %.4f LSB from %.2f ns to %.2f ns, and %.4f LSB from there to %.2f ns" \
        $hold [expr {$from * 1e9}] [expr {$middle * 1e9}] $auto_zero [expr {$to * 1e9}]]

    # RESTART FROM A ZERO SAMPLE
    set plan [restart_plan $spec]
    set rows [cycles::simulate $settings $spec $ports $period $plan restart "restart from a zero sample of $cycles::cell"]
    set count [dict get $plan count]
    set restarted [cycles::widths [cycles::single [cycles::pulses $rows $period $count $vdd] [lrange [cycles::indices $count] 1 end]]]
    foreach width $restarted index [cycles::indices [llength $restarted]] {
        puts stdout [format "restart, cycle %d after the zero sample: PWM_OUT %.3f ns" [expr {$index + 1}] [expr {$width * 1e9}]]
    }
    lassign [restart_margin $restarted $window] least margin

    # FIGURES
    bench::figure pulses_per_cycle [most_pulses $found]
    bench::figure extra_pulses [extra_pulses $found]
    bench::figure restart_least_cycle $least
    bench::figure predicted_dt_ns [expr {$window * 1e9}]
    bench::figure restart_margin_ns [expr {$margin * 1e9}]
    bench::figure hold_step_lsb [expr {abs($hold)}]
    bench::figure auto_zero_step_lsb $auto_zero
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { cases::run [expr {[llength $::argv] ? [lindex $::argv 0] : "cases"}] }]
}

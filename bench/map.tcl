source [file join [file dirname [file normalize [info script]]] cycles.tcl]

namespace eval map {
    # Settling and measured updates of each kind of run
    variable counts {
        binding {3 32}
        sample  {2 12}
        stretch {2 16}
        long    {3 512}
    }
    variable long_levels 12
    variable start 0.3
    # Pedestal steps of PL under VREF in units of swing, one cycle each
    variable pedestal_steps {0.2 0.1}
    # Calibration levels spread evenly in the x that the tables predict
    variable lowest 0.04
    variable highest 1.10
    variable reach_goal 1.05
    # The waveform's PWL keeps a point only where dropping it would move the
    # gate by more than this. Each point is a breakpoint of the transient, so
    # a point every 0.25 ns would shorten every step of the ramp.
    variable tolerance 0.2e-3
    # A PWM_OUT pulse that ends this close to the end of the ramp window was
    # cut by it.
    variable cut 2e-9
    # With mismatch, 5 of 40 samples at tt stopped on a time step too small
    # at a piece of VSS under the ramp's mirror. An absolute current tolerance
    # of 10 pA ran all five and moved the calibration widths at tt by 0.11 ns
    # at most, so the map's decks add it to the benches' options.
    variable cards {".options abstol=1e-11"}
    variable python python3
    variable maps [file join [file dirname [file normalize [info script]]] maps.py]
}

# RUN KIND

# A mismatch sample is told by the header's model sections, and the seed
# that signoff sets must agree with them.
proc map::is_sample {header seed} {
    set sections 0
    set mismatch 0
    foreach line [split $header \n] {
        if {![regexp -nocase {^\s*\.lib\s+\S+\s+(\S+)} $line -> section]} continue
        incr sections
        if {[string match -nocase *_mismatch $section]} { incr mismatch }
    }
    if {!$sections} { heimap::fail "the header holds no .lib section, so the run's corner is unknown" }
    if {$mismatch && $seed eq ""} { heimap::fail "the header draws mismatch but SIGNOFF_SEED is empty" }
    if {!$mismatch && $seed ne ""} { heimap::fail "SIGNOFF_SEED is $seed but the header draws no mismatch" }
    expr {$mismatch > 0}
}

# At another rate than the specification's, IBIAS scales with the rate, so
# that the full scale keeps its share of the cycle, as the ramp's mirror
# would be set in the product.
proc map::at_rate {spec figures rate} {
    set scale [expr {$rate / double([dict get $spec update_rate_mhz])}]
    dict set spec ibias_ua [expr {[dict get $spec ibias_ua] * $scale}]
    dict set spec full_scale_ns [expr {[dict get $spec full_scale_ns] / $scale}]
    dict set figures iramp_ua [expr {[dict get $figures iramp_ua] * $scale}]
    list $spec $figures
}

# binding, sample, stretch or long
proc map::kind {sample map bits rate spec form} {
    if {$form eq "long"} { return long }
    if {$sample} { return sample }
    if {$map eq "tent" && $bits == 0 && abs($rate - [dict get $spec update_rate_mhz]) < 1e-9} { return binding }
    return stretch
}

# A row's parameter as signoff gives it. Numbers may come as 5.0 for 5.
proc map::parameter {name allowed} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} { heimap::fail "$key is not set; the map bench needs map, bits and rate_mhz" }
    set value $::env($key)
    if {[heimap::is_number $value] && $value == round($value)} { set value [expr {int(round($value))}] }
    if {$value ni $allowed} { heimap::fail "$key is '$::env($key)', not one of [join $allowed {, }]" }
    return $value
}

# signoff writes every parameter of the row into the header, the map's
# name too, and ngspice stops on a parameter that is not a number. The decks
# therefore include a copy without such lines. The bench reads the map from
# SIGNOFF_MAP.
proc map::numeric_header {header} {
    set lines {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^\s*\.param\s+\w+\s*=\s*(\S+)\s*$} $line -> value] && ![heimap::is_number $value]} continue
        lappend lines $line
    }
    join $lines \n
}

# The header of the same circuit at tt without mismatch: the kit's sections at
# their typical names, 27 C and the nominal supply
proc map::typical_header {header vdd} {
    set lines {}
    foreach line [split $header \n] {
        if {[regexp -nocase {^(\s*\.lib\s+\S+\s+)(mos|res|cap|hbt|dio)_(\w+)$} $line -> head kind section]} {
            set typical [expr {$kind in {mos dio} ? "tt" : "typ"}]
            set line "$head${kind}_$typical"
        } elseif {[regexp -nocase {^\s*\.temp\s} $line]} {
            set line ".temp 27"
        } elseif {[regexp -nocase {^\s*\.param\s+vdd\s*=} $line]} {
            set line ".param vdd=$vdd"
        } elseif {[regexp -nocase {^\s*\.option\s+seed=\S+\s*(.*)$} $line -> rest]} {
            set line ".option $rest"
        }
        lappend lines $line
    }
    join $lines \n
}

# CALIBRATION LEVELS

# The x that the tables predict for a gate level at a corner
proc map::predicted_x {figures spec width level} {
    set vds [expr {[dict get $spec vref] - [dict get $spec swing] / 2.0}]
    set current [heimap::sampler::source_current [dict get $figures corner] $spec $width $level $vds]
    set c2 [dict get $figures c2_ff]
    set charge [expr {$current * [dict get $figures dt_ns] * 1e-9 * $c2 / ($c2 + [dict get $figures cpl_ff])}]
    expr {$charge / ([dict get $figures iramp_ua] * 1e-6) / ([dict get $spec full_scale_ns] * 1e-9)}
}

# Gate levels spread evenly in predicted x, each found by bisection, and
# held at the top of the gate range where the prediction falls short.
# A level at the bottom of the gate range comes first. With the source off
# the extracted cell still samples x = 0.06 at tt, from the steering gate's
# charge, and without that level every goal under the lowest level was
# clipped to it, which erred by up to 0.06 of full scale.
proc map::levels {figures spec width count} {
    variable lowest
    variable highest
    lassign [dict get $spec gate_range] bottom top
    set found [list [format %.5f $bottom]]
    for {set index 0} {$index < $count} {incr index} {
        set goal [expr {$lowest + ($highest - $lowest) * $index / double($count - 1)}]
        set low $bottom
        set high $top
        if {[predicted_x $figures $spec $width $high] <= $goal} {
            lappend found [format %.5f $top]
            continue
        }
        for {set step 0} {$step < 40} {incr step} {
            set middle [expr {($low + $high) / 2.0}]
            if {[predicted_x $figures $spec $width $middle] < $goal} { set low $middle } else { set high $middle }
        }
        lappend found [format %.5f [expr {($low + $high) / 2.0}]]
    }
    lsort -unique -real $found
}

# PLANS

# Two pedestal cycles from SW_INIT, then one cycle per level. The level of
# cycle k is sampled at its end, and its width is read in cycle k + 1.
proc map::calibration_plan {spec levels} {
    variable pedestal_steps
    set init [dict create]
    foreach step $pedestal_steps index {0 1} {
        dict set init $index [format %.6g [expr {[dict get $spec vref] - $step * [dict get $spec swing]}]]
    }
    set vnon [concat [lindex $levels 0] $levels [lindex $levels end]]
    dict create count [llength $vnon] vnon $vnon init $init cards $map::cards
}

# The gate waveform repeated over the run, with the first cycle from SW_INIT
proc map::map_plan {points count period vinit} {
    set curve {}
    set span [expr {$period * 1e9}]
    for {set index 0} {$index < $count} {incr index} {
        foreach point $points {
            lassign $point time level
            if {$time >= $span} continue
            lappend curve [list [expr {($index * $span + $time) * 1e-9}] $level]
        }
    }
    lappend curve [list [expr {$count * $period}] [lindex $points end 1]]
    dict create count $count curve $curve vnon {} init [dict create 0 [format %.6g $vinit]] cards $map::cards
}

# Fewer PWL points: a point goes where the line between its kept
# neighbours passes within the tolerance of it
proc map::thin {points tolerance} {
    if {[llength $points] < 3} { return $points }
    set kept [list [lindex $points 0]]
    set anchor [lindex $points 0]
    set last [expr {[llength $points] - 1}]
    for {set index 1} {$index < $last} {incr index} {
        set next [lindex $points [expr {$index + 1}]]
        lassign $anchor t0 v0
        lassign $next t2 v2
        set good 1
        foreach between [lrange $points [expr {[lsearch -exact $points $anchor] + 1}] $index] {
            lassign $between t v
            if {$t2 <= $t0} { set good 0; break }
            set line [expr {$v0 + ($v2 - $v0) * ($t - $t0) / ($t2 - $t0)}]
            if {abs($line - $v) > $tolerance} { set good 0; break }
        }
        if {!$good} {
            set anchor [lindex $points $index]
            lappend kept $anchor
        }
    }
    lappend kept [lindex $points end]
    return $kept
}

# PULSES AND CYCLES

# One cycle is valid when it holds one PWM_OUT pulse that ends inside the
# ramp window and one PPM_OUT pulse that ends before SW_INV rises. Returns a
# list of {valid width} per cycle, the width in seconds or {} without a pulse.
proc map::judge {cycles period} {
    variable cut
    set window_end [lindex [cycles::phase SW_COMP $period] 1]
    set hold [lindex [cycles::phase SW_INV $period] 0]
    set found {}
    foreach cycle $cycles index [cycles::indices [llength $cycles]] {
        lassign $cycle pwm ppm
        set base [expr {$index * $period}]
        set width {}
        set valid [expr {[llength $pwm] == 1 && [llength $ppm] == 1}]
        if {[llength $pwm] == 1} {
            lassign [lindex $pwm 0] rise fall
            set width [expr {$fall - $rise}]
            if {$fall - $base > $window_end - $cut} { set valid 0 }
        }
        if {[llength $ppm] == 1 && [lindex $ppm 0 1] - $base >= $hold} { set valid 0 }
        lappend found [list $valid $width]
    }
    return $found
}

# The clock rate times the share of valid cycles
proc map::update_rate {judged rate} {
    if {![llength $judged]} { heimap::fail "no map cycle to count" }
    set valid 0
    foreach cycle $judged { incr valid [lindex $cycle 0] }
    expr {$rate * $valid / double([llength $judged])}
}

# Measured pairs {x x_next} after the settling cycles, of valid cycles only
proc map::pairs {judged settling pedestal full_scale} {
    set found {}
    for {set index [expr {$settling - 1}]} {$index < [llength $judged] - 1} {incr index} {
        lassign [lindex $judged $index] valid width
        lassign [lindex $judged [expr {$index + 1}]] next_valid next_width
        if {!$valid || !$next_valid} continue
        lappend found [list [expr {($width - $pedestal) / $full_scale}] [expr {($next_width - $pedestal) / $full_scale}]]
    }
    return $found
}

# CALIBRATION RECORD

# Pedestal, timing and transfer from the calibration cycles
proc map::record {cycles period spec levels corner} {
    variable pedestal_steps
    set count [llength $cycles]
    set pulses [cycles::single $cycles [cycles::indices $count]]
    set widths [cycles::widths $pulses]
    lassign $pedestal_steps first second
    lassign $widths long short
    if {$long <= $short} {
        heimap::fail [format "the pulse at %.2f swing (%.3f ns) is no longer than at %.2f swing (%.3f ns), so no pedestal can be drawn" \
            $first [expr {$long * 1e9}] $second [expr {$short * 1e9}]]
    }
    set pedestal [expr {($first * $short - $second * $long) / ($first - $second)}]
    set per_swing [expr {($long - $short) / ($first - $second)}]

    set rises {}
    set delays {}
    set windows {}
    foreach cycle $cycles pulse $pulses index [cycles::indices $count] {
        lassign $pulse rise fall
        lappend rises [expr {$rise - $index * $period}]
        set ppm [lindex $cycle 1]
        if {[llength $ppm] != 1} { heimap::fail "calibration cycle [expr {$index + 1}] holds [llength $ppm] PPM_OUT pulses, not one" }
        lassign [lindex $ppm 0] start end
        lappend delays [expr {$start - $fall}]
        lappend windows [expr {$end - $start}]
    }
    set transfer [lmap level $levels width [lrange $widths 2 end] {
        list $level [format %.6g [expr {$width * 1e9}]]
    }]
    dict create corner $corner period_ns [format %.6g [expr {$period * 1e9}]] \
        full_scale_ns [dict get $spec full_scale_ns] \
        pedestal_ns [format %.6g [expr {$pedestal * 1e9}]] \
        pwm_rise_ns [format %.6g [expr {[mean $rises] * 1e9}]] \
        delay_ns [format %.6g [expr {[mean $delays] * 1e9}]] \
        window_ns [format %.6g [expr {[mean $windows] * 1e9}]] \
        gate_range [dict get $spec gate_range] \
        levels $transfer \
        per_swing_ns [format %.6g [expr {$per_swing * 1e9}]]
}

proc map::mean {values} {
    if {![llength $values]} { heimap::fail "no value to average" }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# VINIT for the starting state: the pedestal steps give the width per swing
proc map::start_level {record spec} {
    variable start
    set full [dict get $record full_scale_ns]
    expr {[dict get $spec vref] - $start * $full / [dict get $record per_swing_ns] * [dict get $spec swing]}
}

# PRECISION

proc map::write_pairs {path pairs map corner run} {
    set lines [list "# generated by bench/map.tcl" "# corner $corner" "# map $map" "# run $run"]
    foreach pair $pairs { lappend lines [format "%.6f %.6f" {*}$pair] }
    heimap::write_file $path [join $lines \n]\n
}

# The RMS error and precision from the numpy maps, as {pairs rms bits}
proc map::precision {path map} {
    variable python
    variable maps
    if {[catch {exec $python $maps precision $map $path 2>@1} output]} {
        heimap::fail "bench/maps.py refused [heimap::relative $path]: [lindex [split [string trim $output] \n] end]"
    }
    set found [bench::values $output {pairs rms precision_bits}]
    list [dict get $found pairs] [dict get $found rms] [dict get $found precision_bits]
}

# RUNS

proc map::calibrate {settings spec ports period figures width count name} {
    set levels [levels $figures $spec $width $count]
    set plan [calibration_plan $spec $levels]
    set rows [cycles::simulate $settings $spec $ports $period $plan $name "calibration of $cycles::cell"]
    set found [cycles::pulses $rows $period [dict get $plan count] [dict get $settings vdd]]
    record $found $period $spec $levels [dict get $settings corner]
}

# A map run on the waveform of a record. Returns {judged pairs}.
proc map::orbit {settings spec ports period record map bits count settling name} {
    variable tolerance
    set points [thin [heimap::waveform::build $record $map $bits] $tolerance]
    set plan [map_plan $points $count $period [start_level $record $spec]]
    set rows [cycles::simulate $settings $spec $ports $period $plan $name "$map map on $cycles::cell"]
    set found [cycles::pulses $rows $period $count [dict get $settings vdd]]
    set judged [judge $found $period]
    set full [expr {[dict get $record full_scale_ns] * 1e-9}]
    set pedestal [expr {[dict get $record pedestal_ns] * 1e-9}]
    list $judged [pairs $judged $settling $pedestal $full]
}

proc map::show {judged period} {
    foreach cycle $judged index [cycles::indices [llength $judged]] {
        lassign $cycle valid width
        set shown [expr {$width eq {} ? "none" : [format %.3f [expr {$width * 1e9}]]}]
        puts stdout [format "map cycle %3d: PWM_OUT %s ns%s" [expr {$index + 1}] $shown [expr {$valid ? "" : ", not valid"}]]
    }
}

# A row's parameter that is 0 or 1, and 0 where the row leaves it out
proc map::flag {name} {
    set key SIGNOFF_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} { return 0 }
    set value $::env($key)
    if {![heimap::is_number $value] || ($value != 0 && $value != 1)} { heimap::fail "$key is '$value', not 0 or 1" }
    expr {$value == 1 ? 1 : 0}
}

# The precision of the map at the run's corner on the waveform of a
# calibration taken at tt without mismatch, 27 C and the nominal supply
proc map::reused_precision {settings spec ports period header rate map bits width levels settling measured} {
    set typical [file join [dict get $settings dir] typical_header.spice]
    heimap::write_file $typical [typical_header $header [heimap::corners::get tt vdd]]
    set reused [dict replace $settings header $typical vdd [heimap::corners::get tt vdd] corner tt]
    set tt_figures [lindex [at_rate $spec [bench::prediction $bench::predicted tt {dt_ns c2_ff cpl_ff iramp_ua}] $rate] 1]
    set tt_record [calibrate $reused $spec $ports $period $tt_figures $width $levels typical_calibration]
    heimap::write_file [file join [dict get $settings dir] typical_calibration.tcl] "$tt_record\n"
    puts stdout "map on the tt calibration: $settling settling and $measured measured updates"
    lassign [orbit $settings $spec $ports $period $tt_record $map $bits [expr {$settling + $measured}] $settling reused_map] - tt_pairs
    set tt_path [file join [dict get $settings dir] reused_pairs.txt]
    write_pairs $tt_path $tt_pairs $map [dict get $settings corner] "the tt calibration reused"
    lindex [precision $tt_path $map] 2
}

# Settings, specification, prediction, ports and source width of a run,
# with the header rewritten without the parameters that are not numbers
proc map::setup {} {
    set settings [bench::settings]
    set spec [bench::specification $bench::predicted]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set figures [bench::prediction $bench::predicted $corner {dt_ns c2_ff cpl_ff iramp_ua source_w_um}]
    set header [heimap::read_file [dict get $settings header]]
    set numeric [file join [dict get $settings dir] numeric_header.spice]
    heimap::write_file $numeric [numeric_header $header]\n
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] $cycles::cell]
    # The calibration levels are placed by the sizing's prediction, as a
    # waveform table's calibration codes would be set at design time, and
    # never by the width that the netlist was drawn with.
    set width [dict get $figures source_w_um]
    dict create settings [dict replace $settings header $numeric] spec $spec corner $corner figures $figures \
        header $header ports $ports width $width
}

# MAIN

proc map::run {} {
    variable counts
    variable long_levels
    variable reach_goal
    set opened [setup]
    dict with opened {}
    set map [parameter map {tent logistic neuron}]
    set bits [parameter bits {0 5 7}]
    set rate [bench::rate $spec]
    set form [expr {[info exists ::env(HEIMAP_MAP_FORM)] ? $::env(HEIMAP_MAP_FORM) : ""}]
    if {$form ni {"" long mc}} { heimap::fail "HEIMAP_MAP_FORM is '$form', not long or mc" }
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set sample [is_sample $header $seed]
    set header [numeric_header $header]
    set kind [kind $sample $map $bits $rate $spec $form]
    lassign [at_rate $spec $figures $rate] spec figures
    lassign [dict get $counts $kind] settling measured
    set levels [expr {$kind eq "long" ? $long_levels : [dict get $spec calibration_levels]}]
    set period [cycles::period $rate]
    set count [expr {$settling + $measured}]
    puts stdout "run: $kind, $map map, $bits bits, $rate MHz, $levels calibration levels and one at the bottom of the gate range, $settling settling and $measured measured updates"

    # A run of the reused calibration alone
    if {[flag reused]} {
        if {$sample} { heimap::fail "the reused tt calibration is run without mismatch, and this header draws it" }
        puts stdout "the tt calibration without mismatch, reused at $corner"
        bench::figure uncalibrated_precision_bits [reused_precision $settings $spec $ports $period $header $rate $map $bits $width $levels $settling $measured]
        bench::figure retries $cycles::retries
        cycles::account
        return
    }

    # Calibration
    set record [calibrate $settings $spec $ports $period $figures $width $levels calibration]
    heimap::write_file [file join [dict get $settings dir] calibration.tcl] "$record\n"
    set reach [heimap::waveform::reach $record]
    if {$reach < $reach_goal} {
        puts stdout [format "the top calibration level reaches x = %.3f, short of %.2f; the waveform is clipped to the gate range" $reach $reach_goal]
    }

    # Map
    lassign [orbit $settings $spec $ports $period $record $map $bits $count $settling map] judged pairs
    show $judged $period
    set pairs_path [file join [dict get $settings dir] pairs.txt]
    write_pairs $pairs_path $pairs $map [dict get $settings corner] "signoff run folder [file tail [dict get $settings dir]], $kind, seed [expr {$seed eq {} ? {none} : $seed}]"
    lassign [precision $pairs_path $map] used rms bits_found

    bench::figure precision_bits $bits_found
    bench::figure pass_5bit [expr {$bits_found >= 5 ? 1 : 0}]
    bench::figure update_rate_mhz [update_rate $judged $rate]
    bench::figure reach $reach
    bench::figure rms_error $rms
    bench::figure pairs $used
    bench::figure pedestal_ns [dict get $record pedestal_ns]
    bench::figure window_ns [dict get $record window_ns]
    bench::figure delay_ns [dict get $record delay_ns]
    bench::figure calibration_cycles [expr {[llength [dict get $record levels]] + 2}]
    bench::figure settling_updates $settling
    bench::figure measured_updates $measured

    # The tt calibration without mismatch, reused on every sample
    if {$form eq "mc"} {
        lassign [dict get $counts sample] reused_settling reused_measured
        set uncalibrated [expr {$corner eq "tt" && !$sample ? $bits_found :
            [reused_precision $settings $spec $ports $period $header $rate $map $bits $width $levels $reused_settling $reused_measured]}]
        bench::figure uncalibrated_precision_bits $uncalibrated
    }
    bench::figure retries $cycles::retries
    cycles::account
}

# SECOND SIMULATION AT ONE POINT

# A PWL's value at a time, from its points {time level}
proc map::level_at {points time} {
    set before [lindex $points 0]
    foreach point $points {
        lassign $point t v
        if {$t >= $time} {
            lassign $before t0 v0
            if {$t <= $t0} { return $v }
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set before $point
    }
    lindex $points end 1
}

# The width that the transfer record gives a gate level, by straight lines
# between its levels
proc map::transfer_width {record gate} {
    set levels [dict get $record levels]
    if {$gate < [lindex $levels 0 0] || $gate > [lindex $levels end 0]} {
        heimap::fail "gate level $gate lies outside the calibration's levels"
    }
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        lassign $low v0 w0
        lassign $high v1 w1
        if {$gate <= $v1} { return [expr {$w0 + ($w1 - $w0) * ($gate - $v0) / ($v1 - $v0)}] }
    }
}

# The map cycle whose width lies nearest a chosen x among the measured ones
proc map::chosen_cycle {judged settling pedestal full_scale goal} {
    set best {}
    for {set index [expr {$settling - 1}]} {$index < [llength $judged] - 1} {incr index} {
        lassign [lindex $judged $index] valid width
        lassign [lindex $judged [expr {$index + 1}]] next_valid
        if {!$valid || !$next_valid} continue
        set distance [expr {abs(($width - $pedestal) / $full_scale - $goal)}]
        if {$best eq {} || $distance < [lindex $best 1]} { set best [list $index $distance] }
    }
    if {$best eq {}} { heimap::fail "no valid map cycle to check" }
    lindex $best 0
}

# A calibration and a short map at the run's corner, then two cycles that
# start from the width of one map cycle with the gate held at the level that
# the waveform had at the centre of that cycle's window. The second cycle's
# width is held against the map's next width and the transfer record's.
proc map::check {} {
    variable counts
    variable tolerance
    set opened [setup]
    dict with opened {}
    set period [cycles::period [dict get $spec update_rate_mhz]]
    lassign [dict get $counts stretch] settling measured

    set record [calibrate $settings $spec $ports $period $figures $width [dict get $spec calibration_levels] calibration]
    set points [thin [heimap::waveform::build $record tent 0] $tolerance]
    lassign [orbit $settings $spec $ports $period $record tent 0 [expr {$settling + $measured}] $settling map] judged
    set pedestal [expr {[dict get $record pedestal_ns] * 1e-9}]
    set full [expr {[dict get $record full_scale_ns] * 1e-9}]
    set index [chosen_cycle $judged $settling $pedestal $full 0.25]
    set width_ns [expr {[lindex $judged $index 1] * 1e9}]
    set next_ns [expr {[lindex $judged [expr {$index + 1}] 1] * 1e9}]
    set centre [expr {[dict get $record pwm_rise_ns] + $width_ns + [dict get $record delay_ns] + [dict get $record window_ns] / 2.0}]
    set gate [level_at $points $centre]

    set vinit [expr {[dict get $spec vref] - ($width_ns - [dict get $record pedestal_ns]) / [dict get $record per_swing_ns] * [dict get $spec swing]}]
    set plan [dict create count 2 vnon [list $gate $gate] init [dict create 0 [format %.6g $vinit]] cards $map::cards]
    set rows [cycles::simulate $settings $spec $ports $period $plan held "one point of the map on $cycles::cell"]
    set found [cycles::widths [cycles::single [cycles::pulses $rows $period 2 [dict get $settings vdd]] {0 1}]]
    lassign [lmap value $found { expr {$value * 1e9} }] start_ns check_ns
    set transfer_ns [transfer_width $record $gate]

    puts stdout [format "map cycle %d: PWM_OUT %.3f ns, gate %.5f V at the window's centre %.3f ns into the cycle, next PWM_OUT %.3f ns" \
        [expr {$index + 1}] $width_ns $gate $centre $next_ns]
    bench::figure chosen_width_ns $width_ns
    bench::figure started_width_ns $start_ns
    bench::figure gate_v $gate
    bench::figure map_next_width_ns $next_ns
    bench::figure held_next_width_ns $check_ns
    bench::figure transfer_width_ns $transfer_ns
    bench::figure held_against_map_ns [expr {$check_ns - $next_ns}]
    bench::figure held_against_transfer_ns [expr {$check_ns - $transfer_ns}]
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "check"} { exit [bench::main { map::check }] }
    exit [bench::main { map::run }]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval sampler {
    variable cell    cscg_sampler
    variable levels  6
    variable edge    0.1e-9
    variable step    10e-12
    variable coarse  50e-12
    variable release 2e-9
    variable start   4e-9
    variable lead    0.5e-9
    variable lag     2.5e-9
    variable gap     4e-9
    # S1 closing again pulls PM back through both switches in series with C2,
    # which takes several nanoseconds at ss.
    variable settle  20e-9
    variable stillness 0.1
    variable points  50
}

# DECKS

proc sampler::pulse {points} {
    set words {}
    foreach {time level} $points { lappend words [format %.6g $time] $level }
    return "pwl([join $words])"
}

proc sampler::fixture {spec vnon ppm s1 s2} {
    variable cell
    list "xdut vnon ppm s1 s2 pl pm vref vdd 0 $cell" \
        "vdd vdd 0 {vdd}" \
        "vref vref 0 [dict get $spec vref]" \
        "vnon vnon 0 $vnon" \
        "vppm ppm 0 $ppm" \
        "vs1 s1 0 $s1" \
        "vs2 s2 0 $s2"
}

# Every level samples for the full-scale time, so that the middle of the gate
# range also brings PL to its lowest level.
proc sampler::saturation_lines {spec path} {
    variable edge
    variable coarse
    variable release
    variable start
    set stop [expr {$start + [dict get $spec full_scale_ns] * 1e-9}]
    set lines [list ".save v(pl) v(pm) @${path}\[vds\] @${path}\[vdss\]"]
    lappend lines {*}[fixture $spec "dc [lindex [dict get $spec gate_range] 0]" \
        [pulse [list 0 0 $start 0 [expr {$start + $edge}] "{vdd}"]] "{vdd}" \
        [pulse [list 0 "{vdd}" $release "{vdd}" [expr {$release + $edge}] 0]]]
    lappend lines .control "set wr_singlescale" "set wr_vecnames"
    set levels [gate_levels $spec]
    foreach level $levels index [range [llength $levels]] {
        lappend lines "alter vnon dc = $level" \
            [format "tran %.6g %.6g" $coarse $stop] \
            "let state = v(pm) - v(pl)" \
            "let margin = @${path}\[vds\] - @${path}\[vdss\]" \
            "wrdata saturation_$index.txt state margin"
    }
    lappend lines .endc
}

# One run releases every switch in turn. S1 opens first while S2 holds PL at
# VREF, so that its whole charge lands on C2, and closes again. S2 then opens
# with PL at VREF, and the steering switch opens with PL at VREF and at its
# lowest level.
proc sampler::injection_lines {spec reach} {
    variable edge
    variable step
    variable gap
    variable settle
    lassign [dict get $spec gate_range] bottom top

    set s1_open $gap
    set s1_close [expr {$s1_open + $gap}]
    set s2_open [expr {$s1_close + $settle}]
    set steer_on [expr {$s2_open + $gap}]
    set steer_vref [expr {$steer_on + $gap}]
    set source_up [expr {$steer_vref + $gap}]
    set sample [expr {$source_up + $gap}]
    set source_down [expr {$sample + $reach}]
    set steer_low [expr {$source_down + $gap}]
    set stop [expr {$steer_low + $gap}]

    set vnon [pulse [list 0 $bottom $source_up $bottom [expr {$source_up + $edge}] $top \
        $source_down $top [expr {$source_down + $edge}] $bottom]]
    set ppm [pulse [list 0 0 $steer_on 0 [expr {$steer_on + $edge}] "{vdd}" \
        $steer_vref "{vdd}" [expr {$steer_vref + $edge}] 0 \
        $sample 0 [expr {$sample + $edge}] "{vdd}" \
        $steer_low "{vdd}" [expr {$steer_low + $edge}] 0]]
    set s1 [pulse [list 0 "{vdd}" $s1_open "{vdd}" [expr {$s1_open + $edge}] 0 \
        $s1_close 0 [expr {$s1_close + $edge}] "{vdd}"]]
    set s2 [pulse [list 0 "{vdd}" $s2_open "{vdd}" [expr {$s2_open + $edge}] 0]]

    set lines [list ".save v(pl) v(pm)"]
    lappend lines {*}[fixture $spec $vnon $ppm $s1 $s2]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g" $step $stop] \
        "let state = v(pm) - v(pl)" \
        "wrdata injection.txt state" .endc
    list $lines [dict create s1 $s1_open s2 $s2_open steer_vref $steer_vref steer_low $steer_low]
}

# The source draws through the dump switch while S1 and S2 hold PL and PM at VREF.
proc sampler::current_lines {spec} {
    lassign [dict get $spec gate_range] bottom top
    set lines [fixture $spec "dc $bottom" 0 "{vdd}" "{vdd}"]
    lappend lines .control op "let current_bottom = -i(vref)" "print current_bottom" \
        "alter vnon dc = $top" op "let current_top = -i(vref)" "print current_top" .endc
}

proc sampler::range {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} { lappend numbers $index }
    return $numbers
}

# Levels spread evenly over the gate range, both ends included
proc sampler::gate_levels {spec} {
    variable levels
    lassign [dict get $spec gate_range] bottom top
    lmap index [range $levels] {
        format %.6g [expr {$bottom + ($top - $bottom) * $index / ($levels - 1.0)}]
    }
}

# FIGURES

# Margin when the state first reaches the swing, or at the end of the run
# where it never does, as {margin time reached}
proc sampler::margin_at_swing {rows swing} {
    set before {}
    foreach row $rows {
        lassign $row time state margin
        if {$state >= $swing} {
            if {$before eq {}} { return [list $margin $time 1] }
            lassign $before early low first
            set share [expr {($swing - $low) / ($state - $low)}]
            return [list [expr {$first + $share * ($margin - $first)}] \
                         [expr {$early + $share * ($time - $early)}] 1]
        }
        set before $row
    }
    lassign [lindex $rows end] time state margin
    list $margin $time 0
}

# Drift of a record's state over a window as {value slope bend} at a time
# outside it. The value and the slope are those of the least-squares line, and
# the bend is how far a parabola fitted to the same window lies from that line
# at the time.
proc sampler::drift {rows from to time} {
    variable points
    set centre [expr {($from + $to) / 2.0}]
    set half [expr {($to - $from) / 2.0}]
    set places {}
    set values {}
    for {set index 0} {$index <= $points} {incr index} {
        set place [expr {2.0 * $index / $points - 1.0}]
        lappend places $place
        lappend values [bench::value_at $rows 1 [expr {$centre + $place * $half}]]
    }

    # The square term is made orthogonal to the line over the grid, so that
    # the line is the least-squares line whether the square term is fitted
    # or not.
    set count [llength $places]
    set moment [expr {[tcl::mathop::+ {*}[lmap place $places {expr {$place * $place}}]] / $count}]
    set mean 0.0
    set linear 0.0
    set linear_norm 0.0
    set square 0.0
    set square_norm 0.0
    foreach place $places value $values {
        set bow [expr {$place * $place - $moment}]
        set mean [expr {$mean + $value / $count}]
        set linear [expr {$linear + $place * $value}]
        set linear_norm [expr {$linear_norm + $place * $place}]
        set square [expr {$square + $bow * $value}]
        set square_norm [expr {$square_norm + $bow * $bow}]
    }
    set slope [expr {$linear / $linear_norm}]
    set curve [expr {$square / $square_norm}]

    set at [expr {($time - $centre) / $half}]
    list [expr {$mean + $slope * $at}] [expr {$slope / $half}] [expr {$curve * ($at * $at - $moment)}]
}

# Step of the state across a release edge in LSB, net of the drift on either
# side, as a dict of step, drift (LSB/ns) and bend (LSB) on each side. The
# line fitted over the lead interval on each side is carried to the middle of
# the edge. A bend there of more than the stillness, or a change of drift
# that could move the step by as much, fails. The whole cell's edges are
# slower than this bench's and its next edge may come sooner, so a caller
# may give its own edge and lag.
proc sampler::release_step {rows name time lsb {timing {}}} {
    variable lead
    variable stillness
    set edge [expr {[dict exists $timing edge] ? [dict get $timing edge] : $sampler::edge}]
    set lag [expr {[dict exists $timing lag] ? [dict get $timing lag] : $sampler::lag}]
    set middle [expr {$time + $edge / 2.0}]
    set windows [dict create \
        before [list [expr {$time - 2.0 * $lead}] [expr {$time - $lead}]] \
        after [list [expr {$time + $edge + $lag - $lead}] [expr {$time + $edge + $lag}]]]
    set found [dict create]
    dict for {side window} $windows {
        lassign [drift $rows {*}$window $middle] value slope bend
        set bend [expr {$bend / $lsb}]
        if {abs($bend) > $stillness} {
            heimap::fail [format "the drift %s the %s release bends %.3f LSB away from its line at the edge, so its step is not settled" \
                $side $name $bend]
        }
        dict set found value_$side $value
        dict set found drift_$side [expr {$slope / $lsb * 1e-9}]
        dict set found bend_$side $bend
    }

    # The current that makes the drift may change sides anywhere in the
    # edge, so half the edge times the change of drift bounds that error.
    set change [expr {[dict get $found drift_after] - [dict get $found drift_before]}]
    set doubt [expr {abs($change) * $edge * 1e9 / 2.0}]
    if {$doubt > $stillness} {
        heimap::fail [format "the drift changes by %.3f LSB/ns across the %s release, which leaves its step uncertain by %.3f LSB" \
            $change $name $doubt]
    }
    dict set found step [expr {([dict get $found value_after] - [dict get $found value_before]) / $lsb}]
    dict remove $found value_before value_after
}

# Release steps of an injection record as a dict of name to the dict of
# release_step
proc sampler::release_steps {path times lsb} {
    set rows [bench::read_columns $path {state}]
    set steps [dict create]
    dict for {name time} $times {
        dict set steps $name [release_step $rows $name $time $lsb]
    }
    return $steps
}

# {level margin} of the least margin in a dict of level to margin
proc sampler::least_margin {margins} {
    if {![dict size $margins]} { heimap::fail "no saturation margin was measured" }
    heimap::least $margins
}

# {name step} of the step largest in size in a dict of name to step
proc sampler::largest_step {steps} {
    if {![dict size $steps]} { heimap::fail "no injection step was measured" }
    set best {}
    dict for {name step} $steps {
        if {$best eq {} || abs($step) > abs([lindex $best 1])} {
            set best [list $name $step]
        }
    }
    return $best
}

# The larger error of the two ends of the gate range, in percent
proc sampler::current_error {measured predicted} {
    set errors {}
    foreach end {bottom top} {
        lappend errors [bench::error_pct [dict get $measured $end] [dict get $predicted $end]]
    }
    tcl::mathfunc::max {*}$errors
}

# MAIN

proc sampler::run {} {
    variable cell
    variable start
    set settings [bench::settings]
    set folder [dict get $settings dir]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set spec [bench::specification $bench::predicted]
    set predicted [bench::prediction $bench::predicted $corner {isrc_bottom_ua isrc_top_ua dt_ns}]
    set device [bench::gate_device [heimap::read_file [dict get $settings netlist]] $cell VNON]
    set path [bench::model_path $device]
    puts stdout "sampling source: [lindex $device 0], [lindex $device 1]"
    set swing [dict get $spec swing]
    set lsb [expr {$swing / (1 << $heimap::sampler::lsb_bits)}]

    # SATURATION
    bench::run_spice $folder saturation [bench::deck $settings "saturation of $cell" [saturation_lines $spec $path]]
    set margins [dict create]
    set reaches [dict create]
    set table {}
    set levels [gate_levels $spec]
    foreach level $levels index [range [llength $levels]] {
        set rows [bench::read_columns [file join $folder saturation_$index.txt] {state margin}]
        lassign [margin_at_swing $rows $swing] margin time reached
        dict set margins $level $margin
        dict set reaches $level [expr {$time - $start}]
        lappend table [format "%-8s %10.2f %10.3f %s" $level [expr {$margin * 1e3}] [expr {($time - $start) * 1e9}] \
            [expr {$reached ? "swing" : "end of run"}]]
    }
    heimap::write_file [file join $folder saturation.txt] \
        "[format "%-8s %10s %10s %s" vnon margin_mv time_ns where]\n[join $table \n]\n"
    lassign [least_margin $margins] level margin
    set reach [dict get $reaches [lindex $levels end]]

    # INJECTION
    lassign [injection_lines $spec $reach] lines times
    bench::run_spice $folder injection [bench::deck $settings "injection of $cell" $lines]
    set releases [release_steps [file join $folder injection.txt] $times $lsb]
    set table {}
    set steps [dict create]
    dict for {name release} $releases {
        dict set steps $name [dict get $release step]
        lappend table [format "%-10s %14.4f %14.4f %14.4f %14.4f %10.4f" $name \
            {*}[lmap key {drift_before drift_after bend_before bend_after step} {dict get $release $key}]]
    }
    heimap::write_file [file join $folder release.txt] \
        "[format "%-10s %14s %14s %14s %14s %10s" release before_lsb_ns after_lsb_ns bend_before_lsb bend_after_lsb step_lsb]\n[join $table \n]\n"
    set largest [largest_step $steps]

    # SOURCE CURRENT
    set output [bench::run_spice $folder current [bench::deck $settings "source current of $cell" [current_lines $spec]]]
    set currents [bench::values $output {current_bottom current_top}]
    set measured [dict create bottom [expr {[dict get $currents current_bottom] * 1e6}] top [expr {[dict get $currents current_top] * 1e6}]]
    set expected [dict create bottom [dict get $predicted isrc_bottom_ua] top [dict get $predicted isrc_top_ua]]
    set error [current_error $measured $expected]

    # FIGURES
    bench::figure sat_margin_mv [expr {$margin * 1e3}]
    bench::figure sat_level_v $level
    bench::figure reach_ns [expr {$reach * 1e9}]
    bench::figure reach [expr {[dict get $predicted dt_ns] / ($reach * 1e9)}]
    dict for {name step} $steps { bench::figure injection_${name}_lsb $step }
    bench::figure injection_lsb [expr {abs([lindex $largest 1])}]
    bench::figure current_bottom_ua [dict get $measured bottom]
    bench::figure current_top_ua [dict get $measured top]
    bench::figure current_error_pct $error
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { sampler::run }]
}

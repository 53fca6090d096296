namespace eval heimap::waveform {
    variable numbers {period_ns full_scale_ns pedestal_ns pwm_rise_ns delay_ns window_ns}
    variable positive {period_ns full_scale_ns window_ns}
    variable keys [concat corner $numbers gate_range levels]
    # A level whose width rises by no more than this over the level below it
    # is taken as the source still off, in ns
    variable dead_band 0.05
    # The waveform is computed from x = 0 to this x and held beyond it
    variable x_top 1.10
    # The quantized span ends at the level for this x
    variable span_top 1.05
    # The ideal waveform is sampled every 0.25 ns, every kink (the tent's
    # peak, the ends of the usable widths, the clipping) gets a point of its
    # own, and a segment whose middle strays from the waveform by more than
    # 0.01% of the gate span is halved. Near the conduction threshold the
    # inverse is too steep for a fixed step.
    variable step_ns 0.25
    variable flatness 1e-4
    # Points closer than this are merged, so the printed times keep rising
    variable closest 1e-3
    variable edge_ns 0.1
    variable maps {tent logistic neuron}
    # The source integrates VNON over the whole window, which at ss spans
    # 0.077 of full scale and cut the tent's peak by 0.038. The waveform is
    # therefore sharpened once against the window's mean, to 2 f(x) - A f(x),
    # with A f(x) the mean of f over the window around x, taken at this many
    # points. At the peak this leaves two thirds of the loss.
    variable mean_points 32
    variable tent_height 0.98
    variable logistic_a 0.98
    # Chaotic neuron map with the CSCG parameters of Section 5 of "A
    # Current-Sampling-Mode CMOS Arbitrary Chaos Generator Circuit Using Pulse
    # Modulation Approach"
    variable neuron {p 1.08 b 0.63 c 0.78 d 0.04 e 0.5}
}

# MAPS

proc heimap::waveform::map {name x} {
    variable maps
    variable tent_height
    variable logistic_a
    variable neuron
    switch -- $name {
        tent     { expr {$tent_height * (1.0 - abs(2.0 * $x - 1.0))} }
        logistic { expr {4.0 * $logistic_a * $x * (1.0 - $x)} }
        neuron {
            dict with neuron {
                expr {$b * ($x - $e) - $c / (1.0 + exp(-($x - $e) / $d)) + $p}
            }
        }
        default { heimap::fail "unknown map '$name', not one of [join $maps {, }]" }
    }
}

# The map sharpened against the mean over a window of span in x
proc heimap::waveform::sharpened {name x span} {
    variable mean_points
    set sum 0.0
    for {set k 0} {$k < $mean_points} {incr k} {
        set sum [expr {$sum + [map $name [expr {$x + $span * (($k + 0.5) / $mean_points - 0.5)}]]}]
    }
    expr {2.0 * [map $name $x] - $sum / $mean_points}
}

# The branch of a piecewise map, so that its kinks get points of their own
proc heimap::waveform::branch {name x} {
    expr {$name eq "tent" && $x >= 0.5}
}

# CALIBRATION RECORD

proc heimap::waveform::read {path} {
    set label "calibration record [heimap::relative $path]"
    if {![file isfile $path]} { heimap::fail "$label not found" }
    set lines {}
    foreach line [split [heimap::read_file $path] \n] {
        if {![string match #* [string trim $line]]} { lappend lines $line }
    }
    set record [join $lines \n]
    if {[catch {dict size $record}]} { heimap::fail "$label is not a Tcl dict of keys and values" }
    check $record $label
}

proc heimap::waveform::check {record {label "calibration record"}} {
    variable dead_band
    variable keys
    variable numbers
    variable positive
    if {[catch {dict size $record}]} { heimap::fail "$label is not a Tcl dict of keys and values" }
    foreach key $keys {
        if {![dict exists $record $key]} { heimap::fail "$label: missing key $key" }
    }
    if {![regexp {^[A-Za-z][\w.+-]*$} [dict get $record corner]]} {
        heimap::fail "$label: corner is '[dict get $record corner]', not a name"
    }
    foreach key $numbers {
        set value [dict get $record $key]
        if {![heimap::is_number $value]} { heimap::fail "$label: $key is '$value', not a number" }
        if {$key in $positive && $value <= 0} { heimap::fail "$label: $key '$value' must be positive" }
    }

    set range [dict get $record gate_range]
    if {![string is list $range] || [llength $range] != 2 || ![heimap::is_number [lindex $range 0]] || ![heimap::is_number [lindex $range 1]]} {
        heimap::fail "$label: gate_range is '$range', not two numbers"
    }
    if {[lindex $range 0] >= [lindex $range 1]} { heimap::fail "$label: gate_range '$range' needs its low end below its high end" }

    set levels [dict get $record levels]
    if {![string is list $levels]} { heimap::fail "$label: levels is not a list" }
    foreach level $levels {
        if {![string is list $level] || [llength $level] != 2 || ![heimap::is_number [lindex $level 0]] || ![heimap::is_number [lindex $level 1]]} {
            heimap::fail "$label: level '$level' is not a gate voltage and a width"
        }
    }
    if {[llength $levels] < 3} { heimap::fail "$label: [llength $levels] levels, at least 3 are needed" }
    set below {}
    foreach level $levels {
        set gate [lindex $level 0]
        if {$below ne {} && $gate <= $below} {
            heimap::fail "$label: gate voltages must rise, but $gate V follows $below V"
        }
        set below $gate
    }
    if {[llength [usable $levels]] < 2} {
        heimap::fail "$label: the widths never rise by more than $dead_band ns, so no level conducts"
    }
    return $record
}

# INVERSION

# The levels that remain when each flat run of widths is merged into its
# highest gate level, where the source starts to conduct. A later level that
# falls back is merged with every kept level it does not clear.
proc heimap::waveform::usable {levels} {
    variable dead_band
    set kept {}
    foreach level $levels {
        while {[llength $kept] && [lindex $level 1] - [lindex $kept end 1] <= $dead_band} {
            set kept [lrange $kept 0 end-1]
        }
        lappend kept $level
    }
    return $kept
}

# Gate voltage against width as a monotone cubic (PCHIP): the interior
# slopes are the weighted harmonic means of the secants, the end slopes the
# shape-preserving three-point estimates.
proc heimap::waveform::inverse {record} {
    set kept [usable [dict get [check $record] levels]]
    set widths [lmap level $kept {lindex $level 1}]
    set gates [lmap level $kept {lindex $level 0}]
    set count [llength $kept]
    set steps {}
    set secants {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set step [expr {[lindex $widths $k+1] - [lindex $widths $k]}]
        lappend steps $step
        lappend secants [expr {double([lindex $gates $k+1] - [lindex $gates $k]) / $step}]
    }

    if {$count == 2} {
        set slopes [list [lindex $secants 0] [lindex $secants 0]]
    } else {
        set slopes [list [end_slope [lindex $steps 0] [lindex $steps 1] [lindex $secants 0] [lindex $secants 1]]]
        for {set k 1} {$k < $count - 1} {incr k} {
            set left [lindex $secants $k-1]
            set right [lindex $secants $k]
            if {$left * $right <= 0} {
                lappend slopes 0.0
                continue
            }
            set near [expr {2.0 * [lindex $steps $k] + [lindex $steps $k-1]}]
            set far [expr {[lindex $steps $k] + 2.0 * [lindex $steps $k-1]}]
            lappend slopes [expr {($near + $far) / ($near / $left + $far / $right)}]
        }
        lappend slopes [end_slope [lindex $steps end] [lindex $steps end-1] [lindex $secants end] [lindex $secants end-1]]
    }
    dict create widths $widths gates $gates slopes $slopes range [dict get $record gate_range]
}

proc heimap::waveform::end_slope {step next secant next_secant} {
    set slope [expr {((2.0 * $step + $next) * $secant - $step * $next_secant) / ($step + $next)}]
    if {$slope * $secant <= 0} { return 0.0 }
    if {$secant * $next_secant <= 0 && abs($slope) > 3.0 * abs($secant)} { return [expr {3.0 * $secant}] }
    return $slope
}

# The gate voltage for a width and the regime it fell in: below, inside or
# above the usable widths, and clipped low, not clipped or clipped high
proc heimap::waveform::gate {curve width} {
    dict with curve {}
    lassign $range bottom top
    if {$width <= [lindex $widths 0]} {
        set value [lindex $gates 0]
        set reach low
    } elseif {$width >= [lindex $widths end]} {
        set value [lindex $gates end]
        set reach high
    } else {
        set reach inside
        set k 0
        while {$width > [lindex $widths $k+1]} { incr k }
        set step [expr {[lindex $widths $k+1] - [lindex $widths $k]}]
        set s [expr {double($width - [lindex $widths $k]) / $step}]
        set value [expr {(2*$s**3 - 3*$s**2 + 1) * [lindex $gates $k] + ($s**3 - 2*$s**2 + $s) * $step * [lindex $slopes $k]
            + (-2*$s**3 + 3*$s**2) * [lindex $gates $k+1] + ($s**3 - $s**2) * $step * [lindex $slopes $k+1]}]
    }
    set clip none
    if {$value < $bottom} {
        set value $bottom
        set clip low
    } elseif {$value > $top} {
        set value $top
        set clip high
    }
    list $value "$reach $clip"
}

proc heimap::waveform::reach {record} {
    check $record
    dict with record {}
    expr {double([lindex $levels end 1] - $pedestal_ns) / $full_scale_ns}
}

# TIMING

# Centre of the window after the pulse of state x
proc heimap::waveform::centre {record x} {
    dict with record {}
    expr {$pwm_rise_ns + $pedestal_ns + $x * $full_scale_ns + $delay_ns + $window_ns / 2.0}
}

# The ideal gate voltage at time t and its regime
proc heimap::waveform::ideal {record curve name t} {
    variable x_top
    dict with record {}
    set x [expr {min($x_top, max(0.0, double($t - [centre $record 0.0]) / $full_scale_ns))}]
    set goal [sharpened $name $x [expr {double($window_ns) / $full_scale_ns}]]
    lassign [gate $curve [expr {$pedestal_ns + $full_scale_ns * $goal}]] value regime
    list $value "[branch $name $x] $regime"
}

# WAVEFORM

proc heimap::waveform::build {record name bits} {
    variable maps
    variable x_top
    variable step_ns
    variable flatness
    variable closest
    check $record
    if {$name ni $maps} { heimap::fail "unknown map '$name', not one of [join $maps {, }]" }
    if {$bits ni {0 5 7}} { heimap::fail "bits is '$bits', not 0, 5 or 7" }
    set curve [inverse $record]
    set period [dict get $record period_ns]
    set first [centre $record 0.0]
    set last [centre $record $x_top]
    # Rounding in the sum of the record's times is not a short period
    if {$period < $last - 1e-9} {
        heimap::fail "period_ns $period is shorter than the latest window centre at [format %.3f $last] ns"
    }
    if {$first <= 0} { heimap::fail "the window centre for x = 0 falls at [format %.3f $first] ns, before the cycle starts" }
    if {$bits} { return [quantized $record $curve $name $bits] }

    set times {}
    for {set k 0} {$first + $k * $step_ns < $last} {incr k} { lappend times [expr {$first + $k * $step_ns}] }
    lappend times $last
    set instants $times
    foreach early [lrange $times 0 end-1] late [lrange $times 1 end] {
        lappend instants {*}[kinks $record $curve $name $early $late]
    }
    set instants [lsort -real $instants]

    lassign [dict get $record gate_range] bottom top
    set tolerance [expr {$flatness * ($top - $bottom)}]
    set points [list [list 0.0 [lindex [ideal $record $curve $name $first] 0]]]
    set previous {}
    foreach t $instants {
        if {$previous ne {} && $t - [lindex $previous 0] <= $closest} continue
        set point [list $t [lindex [ideal $record $curve $name $t] 0]]
        if {$previous ne {}} { lappend points {*}[refine $record $curve $name $previous $point $tolerance] }
        lappend points $point
        set previous $point
    }
    if {$period - $last > $closest} { lappend points [list $period [lindex $points end 1]] }
    return $points
}

# Times where the regime changes between two times, each taken on the side
# of the new regime
proc heimap::waveform::kinks {record curve name early late} {
    set found {}
    set regime [lindex [ideal $record $curve $name $early] 1]
    set target [lindex [ideal $record $curve $name $late] 1]
    for {set guard 0} {$regime ne $target && $guard < 10} {incr guard} {
        set early [boundary $record $curve $name $early $late $regime]
        if {$early >= $late} break
        lappend found $early
        set regime [lindex [ideal $record $curve $name $early] 1]
    }
    return $found
}

proc heimap::waveform::boundary {record curve name early late regime} {
    for {set k 0} {$k < 50} {incr k} {
        set middle [expr {($early + $late) / 2.0}]
        if {[lindex [ideal $record $curve $name $middle] 1] eq $regime} {
            set early $middle
        } else {
            set late $middle
        }
    }
    return $late
}

# Points that halve a segment until its middle lies within the tolerance
proc heimap::waveform::refine {record curve name from to tolerance} {
    variable closest
    lassign $from early before
    lassign $to late after
    if {$late - $early < 4 * $closest} { return {} }
    set middle [expr {($early + $late) / 2.0}]
    set value [lindex [ideal $record $curve $name $middle] 0]
    if {abs($value - ($before + $after) / 2.0) <= $tolerance} { return {} }
    set point [list $middle $value]
    concat [refine $record $curve $name $from $point $tolerance] [list $point] [refine $record $curve $name $point $to $tolerance]
}

# The table's 2^b steps cover Tfs from the window centre for x = 0, each held
# at the ideal value at its centre, and the last step is held to the end of
# the cycle as a waveform table would. The levels round to 2^b codes over the
# span from the level for x = 0 to the level for x = 1.05.
proc heimap::waveform::quantized {record curve name bits} {
    variable span_top
    variable edge_ns
    dict with record {}
    set count [expr {1 << $bits}]
    set width [expr {double($full_scale_ns) / $count}]
    if {$width <= $edge_ns} {
        heimap::fail "full_scale_ns $full_scale_ns gives steps of [format %.3f $width] ns at $bits bits, too short for edges of $edge_ns ns"
    }
    set low [lindex [gate [conducting $record $curve] $pedestal_ns] 0]
    set high [lindex [gate $curve [expr {$pedestal_ns + $span_top * $full_scale_ns}]] 0]
    set lsb [expr {double($high - $low) / ($count - 1)}]

    set first [centre $record 0.0]
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        set value [lindex [ideal $record $curve $name [expr {$first + ($k + 0.5) * $width}]] 0]
        set code [expr {$lsb > 0 ? min($count - 1, max(0, round(($value - $low) / $lsb))) : 0}]
        lappend values [expr {$low + $code * $lsb}]
    }

    set points [list [list 0.0 [lindex $values 0]]]
    for {set k 1} {$k < $count} {incr k} {
        set before [lindex $values $k-1]
        set after [lindex $values $k]
        if {$after == $before} continue
        set edge [expr {$first + $k * $width}]
        lappend points [list [expr {$edge - $edge_ns / 2.0}] $before] [list [expr {$edge + $edge_ns / 2.0}] $after]
    }
    lappend points [list $period_ns [lindex $values end]]
    return $points
}

# The curve without a first level at the bottom of the gate range. That
# level reads the cell's floor with the source off, and a quantized span that
# started there would spend its lowest codes where the source is off.
proc heimap::waveform::conducting {record curve} {
    set levels [dict get $record levels]
    if {[llength $levels] <= 3 || [lindex $levels 0 0] > [lindex [dict get $record gate_range] 0]} { return $curve }
    inverse [dict replace $record levels [lrange $levels 1 end]]
}

# OUTPUT

proc heimap::waveform::columns {points stamp} {
    set lines [list $stamp]
    foreach point $points {
        lappend lines [format "%.4f %.6f" {*}$point]
    }
    return [join $lines \n]\n
}

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# RECORDS
# The straight record's widths are 12 + 300 (V - 0.2) ns, so x = 0 asks for
# 0.2 V and x = 1.05 for 0.55 V, its top level. The window centre for x = 0
# falls at 25.6 + 12 + 4 + 2.5 = 44.1 ns.
proc straight_levels {} {
    lmap k {0 1 2 3 4 5 6 7} {
        set gate [expr {0.2 + 0.05 * $k}]
        list $gate [expr {12 + 300 * ($gate - 0.2)}]
    }
}

proc record {args} {
    dict merge [dict create corner tt period_ns 200 full_scale_ns 100 pedestal_ns 12 pwm_rise_ns 25.6 \
        delay_ns 4 window_ns 5 gate_range {0.15 0.70} levels [straight_levels]] $args
}

proc window_centre {x} { expr {25.6 + 12 + 100 * $x + 4 + 2.5} }

# Linear interpolation of a PWL list, as the source would give it
proc pwl_at {points t} {
    foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
        lassign $a t0 v0
        lassign $b t1 v1
        if {$t >= $t0 && $t <= $t1} { return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}] }
    }
    error "time $t outside the waveform"
}

proc refusal {script} {
    if {![catch {uplevel 1 $script} message options]} { return passed }
    list [lindex [dict get $options -errorcode] 1] [llength [split $message \n]] $message
}

proc distinct {points} {
    lsort -unique -real [lmap point $points {lindex $point 1}]
}

# MAPS
test waveform-maps {the three maps at points worked by hand} -body {
    set neuron_zero [expr {0.63 * -0.5 - 0.78 / (1 + exp(12.5)) + 1.08}]
    list [format %.6f [heimap::waveform::map tent 0.25]] [format %.6f [heimap::waveform::map tent 0.75]] \
        [format %.6f [heimap::waveform::map logistic 0.5]] [format %.6f [heimap::waveform::map logistic 0.25]] \
        [format %.6f [heimap::waveform::map neuron 0.5]] [expr {abs([heimap::waveform::map neuron 0.0] - $neuron_zero) < 1e-12}]
} -result {0.490000 0.490000 0.980000 0.735000 0.690000 1}

# INVERSION
test waveform-inverse-line {a straight line is inverted exactly at and between levels} -body {
    set curve [heimap::waveform::inverse [record]]
    set worst 0.0
    for {set k 0} {$k <= 70} {incr k} {
        set width [expr {12 + 1.5 * $k}]
        set gate [lindex [heimap::waveform::gate $curve $width] 0]
        set worst [expr {max($worst, abs(12 + 300 * ($gate - 0.2) - $width))}]
    }
    expr {$worst < 1e-6}
} -result 1

# The widths are 12 + 80 u + 25 u^3 with u = (V - 0.2) / 0.35. Bisection on
# the cubic gives the true inverse, which the monotone cubic meets within
# 0.3 mV between levels.
proc cubic_width {gate} {
    set u [expr {($gate - 0.2) / 0.35}]
    expr {12 + 80 * $u + 25 * $u ** 3}
}

test waveform-inverse-cubic {a cubic curve is met at the levels and followed between them} -body {
    set levels [lmap k {0 1 2 3 4 5 6 7} {set gate [expr {0.2 + 0.05 * $k}]; list $gate [cubic_width $gate]}]
    set curve [heimap::waveform::inverse [record levels $levels]]
    set at_levels 0.0
    foreach level $levels {
        set at_levels [expr {max($at_levels, abs([lindex [heimap::waveform::gate $curve [lindex $level 1]] 0] - [lindex $level 0]))}]
    }
    set between 0.0
    foreach width {15 22.5 37 51 64.5 80 99 113} {
        set low 0.2
        set high 0.55
        for {set k 0} {$k < 60} {incr k} {
            set middle [expr {($low + $high) / 2}]
            if {[cubic_width $middle] < $width} { set low $middle } else { set high $middle }
        }
        set between [expr {max($between, abs([lindex [heimap::waveform::gate $curve $width] 0] - $low))}]
    }
    list [expr {$at_levels < 1e-9}] [expr {$between < 3e-4}]
} -result {1 1}

# The source is off below 0.30 V, so the first three levels give the pedestal.
set dead_levels {{0.15 12.00} {0.20 12.02} {0.25 12.03} {0.30 30} {0.35 50} {0.40 72} {0.45 95} {0.50 120}}

test waveform-dead-zone {a dead zone gives its highest level for x = 0 and the inverse stays monotone} -body {
    set record [record levels $dead_levels]
    set curve [heimap::waveform::inverse $record]
    set rising 1
    set before -1
    for {set k 0} {$k <= 1200} {incr k} {
        set gate [lindex [heimap::waveform::gate $curve [expr {11 + 0.1 * $k}]] 0]
        if {$gate < $before} { set rising 0 }
        set before $gate
    }
    set points [heimap::waveform::build $record tent 0]
    list [llength [heimap::waveform::usable $dead_levels]] [lindex [heimap::waveform::gate $curve 12] 0] \
        [format %.6f [pwl_at $points [window_centre 0]]] $rising
} -result {6 0.25 0.250000 1}

test waveform-dead-band {a rise of 0.04 ns is merged and a rise of 0.06 ns is kept} -body {
    list [heimap::waveform::usable {{0.2 12} {0.25 12.04} {0.3 30} {0.35 50}}] \
        [heimap::waveform::usable {{0.2 12} {0.25 12.06} {0.3 30} {0.35 50}}]
} -result {{{0.25 12.04} {0.3 30} {0.35 50}} {{0.2 12} {0.25 12.06} {0.3 30} {0.35 50}}}

test waveform-fall-back {a level that falls back is merged with every level it does not clear} -body {
    heimap::waveform::usable {{0.2 12} {0.25 20} {0.3 30} {0.35 19.5} {0.4 40}}
} -result {{0.2 12} {0.35 19.5} {0.4 40}}

test waveform-inverse-ends {widths past both ends give the end levels} -body {
    set curve [heimap::waveform::inverse [record]]
    list [lindex [heimap::waveform::gate $curve 5] 0] [lindex [heimap::waveform::gate $curve 200] 0]
} -result {0.2 0.55}

# WAVEFORM
test waveform-tent-centres {the tent gives one level at the window centres after x = 0.25 and x = 0.75} -body {
    set points [heimap::waveform::build [record] tent 0]
    set expected [expr {0.2 + 49 / 300.0}]
    list [expr {abs([pwl_at $points [window_centre 0.25]] - $expected) < 1e-6}] \
        [expr {abs([pwl_at $points [window_centre 0.75]] - $expected) < 1e-6}]
} -result {1 1}

test waveform-clipping {the waveform is clipped at both ends of the gate range} -body {
    set points [heimap::waveform::build [record gate_range {0.22 0.50}] tent 0]
    set values [distinct $points]
    list [format %.6f [lindex $values 0]] [format %.6f [lindex $values end]] [format %.6f [pwl_at $points [window_centre 0]]] \
        [format %.6f [pwl_at $points [window_centre 0.5]]] [format %.6f [pwl_at $points [window_centre 0.25]]]
} -result {0.220000 0.500000 0.220000 0.500000 0.363333}

# At x = 0 the logistic's mean over the window of 0.05 is -3.92 * 0.05^2 / 12,
# so the sharpened goal is 8.1667e-4 and the gate 0.2 + 0.081667 / 300 V.
test waveform-holds {the waveform holds its end values outside the reach of x} -body {
    set points [heimap::waveform::build [record] logistic 0]
    list [lindex $points 0 0] [format %.6f [lindex $points 0 1]] [format %.6f [pwl_at $points 30]] \
        [lindex $points end 0] [format %.6f [pwl_at $points 180]]
} -result {0.0 0.200272 0.200272 200 0.200000}

# SHARPENING
# Over a window of 0.05 the tent's mean at its peak is 0.98 * (1 - 0.025), so
# the sharpened peak is 1.96 - 0.9555 = 1.0045. On a straight piece the mean
# is the value itself.
test waveform-sharpened {the tent is sharpened at its peak and left alone on its straight pieces} -body {
    list [format %.6f [heimap::waveform::sharpened tent 0.5 0.05]] [format %.6f [heimap::waveform::sharpened tent 0.25 0.05]] \
        [format %.6f [heimap::waveform::sharpened tent 0.8 0.05]] [format %.6f [heimap::waveform::sharpened tent 0.5 0]]
} -result {1.004500 0.490000 0.392000 0.980000}

# The straight record asks 12 + 100.45 ns at the peak for a window of 5 ns,
# and 12 + 102.9 ns for one of 10 ns, whose centre falls 2.5 ns later.
test waveform-sharpened-window {the peak is sharpened by the record's own window} -body {
    set narrow [heimap::waveform::build [record] tent 0]
    set wide [heimap::waveform::build [record window_ns 10] tent 0]
    list [format %.6f [pwl_at $narrow [window_centre 0.5]]] [format %.6f [pwl_at $wide [expr {[window_centre 0.5] + 2.5}]]]
} -result {0.534833 0.543000}

test waveform-times-rise {every waveform's times rise from 0 to the period} -body {
    set bad {}
    foreach map {tent logistic neuron} {
        foreach bits {0 5 7} {
            set points [heimap::waveform::build [record levels $dead_levels gate_range {0.26 0.48}] $map $bits]
            set before -1
            foreach point $points {
                if {[lindex $point 0] - $before < 1e-3} { lappend bad "$map $bits at [lindex $point 0]" }
                set before [lindex $point 0]
            }
            if {[lindex $points 0 0] != 0 || [lindex $points end 0] != 200} { lappend bad "$map $bits ends" }
        }
    }
    set bad
} -result {}

# A square-law source above 0.30 V is steep near its threshold, where the
# straight segments must still follow the waveform within 0.01% of the gate
# span at their quarters and middles.
test waveform-flatness {the PWL follows the ideal waveform within 0.01% of the gate span} -body {
    set levels [lmap gate {0.20 0.25 0.30 0.33 0.37 0.42 0.48 0.55 0.62 0.70} {
        list $gate [expr {12 + 0.001 * $gate + 760 * max(0, $gate - 0.3) ** 2}]
    }]
    set record [record levels $levels gate_range {0.32 0.60}]
    set curve [heimap::waveform::inverse $record]
    set worst {}
    foreach map {tent logistic neuron} {
        set error 0.0
        set points [heimap::waveform::build $record $map 0]
        foreach a [lrange $points 0 end-1] b [lrange $points 1 end] {
            foreach share {0.25 0.5 0.75} {
                set t [expr {[lindex $a 0] + $share * ([lindex $b 0] - [lindex $a 0])}]
                set ideal [lindex [heimap::waveform::ideal $record $curve $map $t] 0]
                set error [expr {max($error, abs($ideal - [pwl_at $points $t]))}]
            }
        }
        lappend worst [expr {$error < 1e-4 * 0.28}]
    }
    set worst
} -result {1 1 1}

# REACH
test waveform-reach {the reach is the x that the top level gives} -body {
    set levels [lreplace [straight_levels] end end {0.55 116}]
    list [format %.6f [heimap::waveform::reach [record levels $levels]]] [format %.6f [heimap::waveform::reach [record]]]
} -result {1.040000 1.050000}

# QUANTIZED
# At 5 bits the codes step by 0.35 / 31 V from 0.2 V. The step of x = 8.5/32
# holds the tent's 0.520625, which asks for 0.2 + 52.0625 / 300 = 0.373542 V
# and rounds to code 15, 0.369355 V.
proc quantized_check {bits} {
    set count [expr {1 << $bits}]
    set lsb [expr {0.35 / ($count - 1)}]
    set step [expr {100.0 / $count}]
    set points [heimap::waveform::build [record] tent $bits]
    set levels [distinct $points]
    set on_grid 1
    foreach level $levels {
        set code [expr {($level - 0.2) / $lsb}]
        if {abs($code - round($code)) > 1e-6 || $code < -1e-6 || $code > $count - 1 + 1e-6} { set on_grid 0 }
    }
    set edges 1
    foreach a [lrange $points 1 end-2] b [lrange $points 2 end-1] {
        if {[lindex $a 1] == [lindex $b 1]} continue
        set middle [expr {([lindex $a 0] + [lindex $b 0]) / 2 - 44.1}]
        set k [expr {$middle / $step}]
        if {abs($k - round($k)) > 1e-6 || abs([lindex $b 0] - [lindex $a 0] - 0.1) > 1e-9 || $k < 1 - 1e-6 || $k > $count - 1 + 1e-6} { set edges 0 }
    }
    list [expr {[llength $levels] <= $count}] $on_grid $edges [format %.6f [pwl_at $points [expr {44.1 + 8.5 * $step}]]]
}

test waveform-quantized-5 {five bits give at most 32 levels on the span's grid with edges on steps of Tfs/32} -body {
    quantized_check 5
} -result {1 1 1 0.369355}

test waveform-quantized-7 {seven bits give at most 128 levels on the span's grid with edges on steps of Tfs/128} -body {
    lrange [quantized_check 7] 0 2
} -result {1 1 1}

test waveform-quantized-span {the quantized span runs from the level for x = 0 to the level for x = 1.05} -body {
    set points [heimap::waveform::build [record levels $dead_levels] logistic 5]
    set curve [heimap::waveform::inverse [record levels $dead_levels]]
    set high [lindex [heimap::waveform::gate $curve 117] 0]
    set lsb [expr {($high - 0.25) / 31}]
    set codes [lmap level [distinct $points] {expr {($level - 0.25) / $lsb}}]
    list [expr {[lindex $codes 0] >= -1e-6}] [expr {[lindex $codes end] <= 31 + 1e-6}] \
        [expr {[llength [lmap code $codes {expr {abs($code - round($code)) < 1e-6 ? 1 : [continue]}}]] == [llength $codes]}]
} -result {1 1 1}

# A first level at the bottom of the gate range reads the cell's floor. With
# T0 at 11.5 ns, between the floor's 11 ns and the next level's 12 ns, the
# quantized codes still start at 0.2 V, the first level that conducts, and
# end at 0.2 + (11.5 + 105 - 12) / 300 V for x = 1.05. The ideal waveform goes
# under 0.2 V for a goal between 11 ns and 12 ns.
test waveform-quantized-floor {a floor level keeps the quantized span above it and lowers the ideal waveform} -body {
    set floor [record pedestal_ns 11.5 levels [linsert [straight_levels] 0 {0.15 11}]]
    set lsb [expr {(11.5 + 105 - 12) / 300.0 / 31}]
    set on_grid 1
    foreach level [distinct [heimap::waveform::build $floor tent 5]] {
        set code [expr {($level - 0.2) / $lsb}]
        if {abs($code - round($code)) > 1e-6 || $code < -1e-6 || $code > 31 + 1e-6} { set on_grid 0 }
    }
    set curve [heimap::waveform::inverse $floor]
    list $on_grid [expr {[lindex [heimap::waveform::gate $curve 11.5] 0] < 0.2}] [format %.2f [lindex [heimap::waveform::gate $curve 11] 0]]
} -result {1 1 0.15}

# REFUSALS
foreach key {corner period_ns full_scale_ns pedestal_ns pwm_rise_ns delay_ns window_ns gate_range levels} {
    test waveform-refuse-missing-$key "a record without $key is refused" -body {
        refusal { heimap::waveform::build [dict remove [record] $key] tent 0 }
    } -match glob -result [list REFUSED 1 "*missing key $key"]
}

set refusals {
    not_number       {delay_ns abc}                                  0 {*delay_ns is 'abc', not a number}
    not_positive     {window_ns 0}                                   0 {*window_ns '0' must be positive}
    corner_name      {corner {tt ss}}                                0 {*corner is 'tt ss', not a name}
    range_one        {gate_range 0.15}                               0 {*gate_range is '0.15', not two numbers}
    range_reversed   {gate_range {0.70 0.15}}                        0 {*needs its low end below its high end}
    level_short      {levels {{0.2 12} {0.3} {0.4 60}}}              0 {*level '0.3' is not a gate voltage and a width}
    level_word       {levels {{0.2 12} {0.3 abc} {0.4 60}}}          0 {*level '0.3 abc' is not a gate voltage and a width}
    two_levels       {levels {{0.2 12} {0.4 60}}}                    0 {*2 levels, at least 3 are needed}
    gates_equal      {levels {{0.2 12} {0.3 30} {0.3 60}}}           0 {*gate voltages must rise, but 0.3 V follows 0.3 V}
    gates_falling    {levels {{0.2 12} {0.4 30} {0.3 60}}}           0 {*gate voltages must rise, but 0.3 V follows 0.4 V}
    widths_flat      {levels {{0.2 12} {0.3 12.04} {0.4 12.08}}}     0 {*no level conducts}
    widths_falling   {levels {{0.2 40} {0.3 30} {0.4 20}}}           0 {*no level conducts}
    period_short     {period_ns 154.09}                              0 {*period_ns 154.09 is shorter than the latest window centre at 154.100 ns}
    before_cycle     {pwm_rise_ns -18.5}                             0 {*window centre for x = 0 falls at 0.000 ns*}
    steps_short      {full_scale_ns 12.8}                            7 {*steps of 0.100 ns at 7 bits*}
}
foreach {name changes bits expected} $refusals {
    test waveform-refuse-$name "a record with $name is refused" -body {
        refusal { heimap::waveform::build [record {*}$changes] tent $bits }
    } -match glob -result [list REFUSED 1 $expected]
}

test waveform-limits-pass {the cases just inside the limits are accepted} -body {
    list [refusal { heimap::waveform::build [record period_ns 154.1] tent 0 }] \
        [refusal { heimap::waveform::build [record levels {{0.2 12} {0.3 30} {0.4 60}}] tent 0 }] \
        [refusal { heimap::waveform::build [record pwm_rise_ns -18.4] tent 0 }] \
        [refusal { heimap::waveform::build [record full_scale_ns 12.9 period_ns 100] tent 7 }]
} -result {passed passed passed passed}

foreach {name map bits expected} {
    unknown_map sine     0 {unknown map 'sine', not one of tent, logistic, neuron}
    bits_4      tent     4 {bits is '4', not 0, 5 or 7}
    bits_6      tent     6 {bits is '6', not 0, 5 or 7}
    bits_8      tent     8 {bits is '8', not 0, 5 or 7}
    bits_real   tent   5.0 {bits is '5.0', not 0, 5 or 7}
} {
    test waveform-refuse-$name "$name is refused" -body {
        refusal { heimap::waveform::build [record] $map $bits }
    } -result [list REFUSED 1 $expected]
}

test waveform-refuse-reach {the reach of a garbled record is refused, not computed} -body {
    refusal { heimap::waveform::reach [record pedestal_ns twelve] }
} -match glob -result {REFUSED 1 {*pedestal_ns is 'twelve', not a number}}

test waveform-refuse-garbled-file {a record file that is not a dict is refused} -body {
    refusal { heimap::waveform::read [makeFile "corner tt\nlevels \{\{0.2 12\}\n" garbled_record.tcl] }
} -match glob -result {REFUSED 1 {*is not a Tcl dict of keys and values}}

test waveform-refuse-absent-file {a missing record file is refused} -body {
    refusal { heimap::waveform::read [file join [configure -tmpdir] no_such_record.tcl] }
} -match glob -result {REFUSED 1 {*not found}}

# COMMAND LINE
test waveform-command-file {the command writes two columns under one header line} -body {
    set path [makeFile "# calibration at tt\n[record]" record.tcl]
    set into [file join [fresh_folder command] tent.pwl]
    lassign [run_heimap waveform $path tent 5 -into $into] status output errors
    set lines [split [string trim [heimap::read_file $into]] \n]
    set rows [lrange $lines 1 end]
    set columns [lsort -unique [lmap row $rows {expr {[llength $row] == 2 && [heimap::is_number [lindex $row 0]] && [heimap::is_number [lindex $row 1]]}}]]
    list $status [string match "# generated by heimap waveform*record.tcl*map tent, bits 5*" [lindex $lines 0]] \
        [string match #* [lindex $lines 1]] $columns [expr {[llength $rows] == [llength [heimap::waveform::build [record] tent 5]]}] \
        [string match "wrote *tent.pwl: * points" $output] $errors
} -result {0 1 0 1 1 1 {}}

test waveform-command-stdout {without -into the points go to stdout} -body {
    set path [makeFile [record] record.tcl]
    lassign [run_heimap waveform $path neuron 0] status output errors
    set lines [split $output \n]
    list $status [string match "# generated by heimap waveform*" [lindex $lines 0]] [lindex $lines 1]
} -result {0 1 {0.0000 0.454999}}

test waveform-command-refusal {a bad bit count ends the command with one line and status 1} -body {
    set path [makeFile [record] record.tcl]
    set into [file join [fresh_folder refused] tent.pwl]
    lassign [run_heimap waveform $path tent 6 -into $into] status output errors
    list $status [llength [split $errors \n]] $errors [file exists $into]
} -result {1 1 {heimap: bits is '6', not 0, 5 or 7} 0}

test waveform-command-arguments {the command needs a record, a map and a bit count} -body {
    lassign [run_heimap waveform record.tcl tent] status output errors
    list $status $errors
} -result {1 {heimap: waveform takes a calibration record, a map and a bit count}}

cleanupTests

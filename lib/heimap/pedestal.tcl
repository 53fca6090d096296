namespace eval heimap::pedestal {
    # The ramp bench's plan: a lead cycle at half the swing, then SW_INIT
    # sets PL to these steps under VREF, in units of swing, one cycle each.
    # The pedestal is the intercept of their two widths.
    variable lead  0.5
    variable steps {0.1 0.2}
    variable edge    100e-12
    variable step    10e-12
    variable longest 1e-9
    # The settings of the whole-cell benches, whose floating plates lose
    # charge at ngspice's default tolerance
    variable options {reltol=1e-4 rshunt=1e12 method=gear}
    # The calibration's top level asks for x = 1.10, which must end its pulse
    # inside the ramp window and its sample before the hold.
    variable top_state 1.10
}

# The run folder of each corner lies beside the release transients' folder,
# so a sizing into another output folder keeps its runs apart.
proc heimap::pedestal::folder {corner} {
    file join [file dirname $heimap::release::folder] pedestal $corner
}

# TRANSIENT OF THE WHOLE CELL

proc heimap::pedestal::pwl {start changes} {
    variable edge
    set points [list 0 $start]
    set level $start
    foreach change $changes {
        lassign $change time next
        lappend points [format %.6g $time] $level [format %.6g [expr {$time + $edge}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# A phase control high from rise to fall in every cycle
proc heimap::pedestal::control {rise fall cycle count vdd} {
    set start 0
    set changes {}
    for {set index 0} {$index < $count} {incr index} {
        set base [expr {$index * $cycle}]
        if {$rise == 0 && $index == 0} {
            set start $vdd
        } else {
            lappend changes [list [expr {$base + $rise}] $vdd]
        }
        lappend changes [list [expr {$base + $fall}] 0]
    }
    pwl $start $changes
}

# The testbench, which records PWM_OUT. The last cycle ends in the middle
# of its ramp window, since only its pulse is wanted. A pulse of 0.2 swing
# still high there has a pedestal that leaves x = 1.10 no room in the window.
proc heimap::pedestal::lines {spec corner ports} {
    variable lead
    variable steps
    variable step
    variable longest
    variable options
    set vdd [heimap::corners::get $corner vdd]
    set phases [heimap::spec::phases $spec]
    set cycle [dict get $phases cycle]
    set levels [concat $lead $steps]
    set count [llength $levels]
    set vref [dict get $spec vref]
    set swing [dict get $spec swing]
    set bottom [lindex [dict get $spec gate_range] 0]

    set changes {}
    for {set index 1} {$index < $count} {incr index} {
        lappend changes [list [expr {$index * $cycle}] [format %.6g [expr {$vref - [lindex $levels $index] * $swing}]]]
    }
    set vinit [pwl [format %.6g [expr {$vref - $lead * $swing}]] $changes]
    set nodes {VDD vdd VSS 0 IBIAS ibias VREF vref VINIT vinit VNON vnon SW_RST sw_rst SW_INIT sw_init
               SW_STT sw_stt SW_COMP sw_comp SW_INV sw_inv PWM_OUT pwm_out PPM_OUT ppm_out}
    set instance [list xdut]
    foreach port $ports {
        if {![dict exists $nodes $port]} { heimap::fail "the pedestal testbench does not drive port $port" }
        lappend instance [dict get $nodes $port]
    }
    lappend instance cscg
    set auto_zero [dict get $phases auto_zero_end]
    set stop [expr {($count - 1) * $cycle + ([dict get $phases compare] + [dict get $phases window_end]) / 2.0}]
    list [join $instance] \
        "vdd vdd 0 $vdd" \
        "vref vref 0 $vref" \
        "vbias bias_supply 0 $vdd" \
        "ibias bias_supply ibias [dict get $spec ibias_ua]u" \
        "vvinit vinit 0 $vinit" \
        "vvnon vnon 0 $bottom" \
        "vsw_rst sw_rst 0 [control 0 $auto_zero $cycle $count $vdd]" \
        "vsw_init sw_init 0 [control 0 $auto_zero $cycle $count $vdd]" \
        "vsw_stt sw_stt 0 [control [dict get $phases start] [dict get $phases window_end] $cycle $count $vdd]" \
        "vsw_comp sw_comp 0 [control [dict get $phases compare] [dict get $phases window_end] $cycle $count $vdd]" \
        "vsw_inv sw_inv 0 [control [dict get $phases hold] [dict get $phases hold_end] $cycle $count $vdd]" \
        ".options $options" \
        .control "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $longest] \
        "wrdata pedestal.txt v(pwm_out)" \
        .endc
}

# PWM_OUT's pulses in a record of {time level} rows, as {rise fall}, with
# fall empty for a pulse still high at the end
proc heimap::pedestal::pulses {rows vdd} {
    set half [expr {$vdd / 2.0}]
    set pulses {}
    set rise {}
    set previous {}
    foreach row $rows {
        lassign $row time level
        if {$previous ne {}} {
            lassign $previous before was
            if {($was < $half) != ($level < $half)} {
                set crossing [expr {$before + ($half - $was) / ($level - $was) * ($time - $before)}]
                if {$level >= $half} {
                    set rise $crossing
                } elseif {$rise ne {}} {
                    lappend pulses [list $rise $crossing]
                    set rise {}
                }
            }
        } elseif {$level >= $half} {
            heimap::fail "PWM_OUT is high at the start of the pedestal transient"
        }
        set previous $row
    }
    if {$rise ne {}} { lappend pulses [list $rise {}] }
    return $pulses
}

proc heimap::pedestal::read_record {path} {
    if {![file isfile $path]} { heimap::fail "ngspice wrote no [heimap::relative $path]" }
    set lines [split [string trim [heimap::read_file $path]] \n]
    if {[string tolower [regexp -all -inline {\S+} [lindex $lines 0]]] ne {time v(pwm_out)}} {
        heimap::fail "[heimap::relative $path] does not hold the columns time and v(pwm_out)"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != 2 || ![heimap::is_number [lindex $row 0]] || ![heimap::is_number [lindex $row 1]]} {
            heimap::fail "[heimap::relative $path] has a row that is not two numbers: '[string range $line 0 80]'"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { heimap::fail "[heimap::relative $path] holds fewer than two rows" }
    return $rows
}

# The width of the one PWM_OUT pulse of each measured cycle. A cycle with no
# pulse, with two, or with one still high at the end of the run fails.
proc heimap::pedestal::widths {pulses cycle count} {
    variable lead
    variable steps
    set levels [concat $lead $steps]
    set widths {}
    for {set index 1} {$index < $count} {incr index} {
        set from [expr {$index * $cycle}]
        set found [lmap pulse $pulses {
            expr {[lindex $pulse 0] >= $from && [lindex $pulse 0] < $from + $cycle ? $pulse : [continue]}
        }]
        set level [format %.2f [lindex $levels $index]]
        if {[llength $found] != 1} {
            heimap::fail "cycle [expr {$index + 1}] of the pedestal transient, PL at VREF - $level swing, holds [llength $found] PWM_OUT pulses, not one"
        }
        lassign [lindex $found 0] rise fall
        if {$fall eq {}} {
            heimap::fail "the PWM_OUT pulse at VREF - $level swing is still high in the middle of the ramp window, so the pedestal leaves no room for the full scale"
        }
        lappend widths [expr {$fall - $rise}]
    }
    return $widths
}

# The intercept of the widths at the two steps
proc heimap::pedestal::intercept {steps widths} {
    if {[llength $steps] != 2 || [llength $widths] != 2} {
        heimap::fail "the pedestal needs two steps and two widths, not [llength $steps] and [llength $widths]"
    }
    lassign $steps low high
    lassign $widths short long
    if {$long <= $short} {
        heimap::fail [format "the pulse at %.2f swing (%.3f ns) is no longer than at %.2f swing (%.3f ns), so no pedestal can be drawn" \
            $high [expr {$long * 1e9}] $low [expr {$short * 1e9}]]
    }
    expr {($high * $short - $low * $long) / ($high - $low)}
}

# The pedestal at one corner from three cycles of the whole cell as drawn,
# with the wiring of its extraction lumped per pair of nets. Returns a dict
# of the figures in ns and the run's CPU seconds.
proc heimap::pedestal::transient {spec library corner {wiring {}}} {
    finish $spec $corner [start $spec $library $corner $wiring]
}

# Writes and starts the run of one corner, so that the corners run at once
proc heimap::pedestal::start {spec library corner {wiring {}}} {
    if {$wiring eq {}} { set wiring [heimap::wiring::table cscg] }
    set run [heimap::spice_folder [folder $corner]]
    set subckt [heimap::wiring::flat_subckt cscg $library $wiring]
    heimap::write_file [file join $run cscg.spice] [join [concat [list "* generated by heimap size (lib/heimap/pedestal.tcl), the whole cell as drawn with its lumped wiring"] $subckt] \n]\n
    set c [heimap::corners::get $corner]
    set ports [dict get $heimap::netlist::cells cscg ports]
    set body [lines $spec $corner $ports]
    heimap::write_file [file join $run pedestal.sp] [join [concat [list "* pedestal of cscg at $corner" \
        ".lib cornerMOSlv.lib mos_[dict get $c process]" ".lib cornerCAP.lib cap_[dict get $c cap]" \
        ".temp [dict get $c temp]" ".include cscg.spice"] $body [list .end]] \n]\n
    dict merge [heimap::start_spice $run [file join $run pedestal.sp]] [dict create run $run]
}

proc heimap::pedestal::finish {spec corner started} {
    variable steps
    heimap::finish_spice $started
    set c [heimap::corners::get $corner]
    set pulses [pulses [read_record [file join [dict get $started run] pedestal.txt]] [dict get $c vdd]]
    set widths [widths $pulses [dict get [heimap::spec::phases $spec] cycle] [expr {[llength $steps] + 1}]]
    set pedestal [intercept $steps $widths]
    dict create pedestal_ns [expr {$pedestal * 1e9}] \
        pedestal_short_width_ns [expr {[lindex $widths 0] * 1e9}] pedestal_long_width_ns [expr {[lindex $widths 1] * 1e9}] \
        pedestal_cpu_s $heimap::spice_seconds
}

# TIMING BUDGET

# The budget of one corner in ns: the compare phase starts the pulse, which
# for x = 1.10 lasts the pedestal and 1.10 full scales and must end before
# the ramp window does. S2 then opens after the logic's delay stage, and
# the sample of width dt must end before the hold.
proc heimap::pedestal::budget {spec figures} {
    variable top_state
    set phases [heimap::spec::phases $spec]
    foreach key {pedestal_ns s2_delay_ns dt_ns} {
        if {![dict exists $figures $key] || ![heimap::is_number [dict get $figures $key]]} {
            heimap::fail "the timing budget has no number $key"
        }
    }
    set compare [expr {[dict get $phases compare] * 1e9}]
    set pulse_end [expr {$compare + [dict get $figures pedestal_ns] + $top_state * [dict get $spec full_scale_ns]}]
    set sample_end [expr {$pulse_end + [dict get $figures s2_delay_ns] + [dict get $figures dt_ns]}]
    set window_end [expr {[dict get $phases window_end] * 1e9}]
    set hold [expr {[dict get $phases hold] * 1e9}]
    dict create compare_ns $compare pulse_end_ns $pulse_end window_end_ns $window_end \
        window_slack_ns [expr {$window_end - $pulse_end}] sample_end_ns $sample_end hold_ns $hold \
        hold_slack_ns [expr {$hold - $sample_end}]
}

proc heimap::pedestal::judge {spec all} {
    variable top_state
    set lines {}
    dict for {corner figures} $all {
        set budget [budget $spec $figures]
        dict with budget {}
        set faults {}
        if {$window_slack_ns < 0} {
            lappend faults [format "a pulse of x = %.2f ends at %.2f ns (pedestal %.2f ns), after the ramp window's end at %.2f ns" \
                $top_state $pulse_end_ns [dict get $figures pedestal_ns] $window_end_ns]
        }
        if {$hold_slack_ns < 0} {
            lappend faults [format "its sample ends at %.2f ns (S2 delay %.2f ns, dt %.2f ns), after SW_INV rises at %.2f ns" \
                $sample_end_ns [dict get $figures s2_delay_ns] [dict get $figures dt_ns] $hold_ns]
        }
        if {[llength $faults]} { lappend lines "invariant timing violated at $corner: [join $faults {, and }]" }
    }
    return $lines
}

# The corner of least slack to the ramp window's end or the hold, as
# {corner slack_ns}
proc heimap::pedestal::worst {spec all} {
    if {![dict size $all]} { heimap::fail "no corner to take the timing budget at" }
    heimap::least [dict map {corner figures} $all {
        set budget [budget $spec $figures]
        expr {min([dict get $budget window_slack_ns], [dict get $budget hold_slack_ns])}
    }]
}

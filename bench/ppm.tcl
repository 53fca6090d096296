source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ppm {
    variable cell   cscg_ppm
    variable edge   100e-12
    variable step   10e-12
    # PWM rises an eighth into each cycle and stays high for a short, a
    # middle and a long pulse, all ending before the hold.
    variable rise   0.125
    variable widths {0.06 0.35 0.65}
    # A PPM pulse must start this soon after the PWM fall that it belongs to.
    variable latest_start 1e-9
}

# DECK

proc ppm::waveform {period} {
    variable edge
    variable rise
    variable widths
    set points [list 0 0]
    set falls {}
    foreach width $widths index [indices [llength $widths]] {
        set start [expr {($index + $rise) * $period}]
        set stop [expr {$start + $width * $period}]
        lappend points [format %.6g $start] 0 [format %.6g [expr {$start + $edge}]] "{vdd}" \
                       [format %.6g $stop] "{vdd}" [format %.6g [expr {$stop + $edge}]] 0
        lappend falls [expr {$stop + $edge / 2.0}]
    }
    list "pwl([join $points])" $falls
}

proc ppm::indices {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} { lappend numbers $index }
    return $numbers
}

proc ppm::lines {period pwl} {
    variable cell
    variable step
    variable widths
    set stop [expr {[llength $widths] * $period}]
    list "xdut pwm ppm vdd 0 $cell" \
        "vdd vdd 0 {vdd}" \
        "vpwm pwm 0 $pwl" \
        "cppm ppm 0 [format %.4g $heimap::ppm::output_load]" \
        ".save v(pwm) v(ppm)" \
        .control "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop [expr {2.0 * $step}]] \
        "wrdata ppm.txt v(pwm) v(ppm)" .endc
}

# FIGURES

# The one PPM pulse that each PWM fall must start, as {start width}
proc ppm::windows {pulses falls period} {
    variable latest_start
    set found {}
    foreach fall $falls index [indices [llength $falls]] {
        set cycle [bench::pulses_in $pulses [expr {$index * $period}] [expr {($index + 1) * $period}]]
        if {[llength $cycle] != 1} {
            heimap::fail "cycle [expr {$index + 1}] holds [llength $cycle] PPM pulses, not one"
        }
        lassign [lindex $cycle 0] start end
        if {$start < $fall || $start > $fall + $latest_start} {
            heimap::fail [format "the PPM pulse of cycle %d starts %.3f ns after the PWM fall, not within %.1f ns" \
                [expr {$index + 1}] [expr {($start - $fall) * 1e9}] [expr {$latest_start * 1e9}]]
        }
        lappend found [list $start [expr {$end - $start}]]
    }
    return $found
}

# The widest window, which sets the share of the cycle
proc ppm::widest {widths} {
    if {![llength $widths]} { heimap::fail "no sampling window was measured" }
    tcl::mathfunc::max {*}$widths
}

# The largest error of the windows against the prediction
proc ppm::worst_error {widths predicted} {
    if {![llength $widths]} { heimap::fail "no sampling window was measured" }
    tcl::mathfunc::max {*}[lmap width $widths { bench::error_pct $width $predicted }]
}

# MAIN

proc ppm::run {} {
    variable cell
    set settings [bench::settings]
    set rate [bench::rate [bench::specification $bench::predicted]]
    set folder [dict get $settings dir]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set predicted [dict get [bench::prediction $bench::predicted $corner {dt_ns}] dt_ns]
    set period [expr {1e-6 / $rate}]
    set half [expr {[dict get $settings vdd] / 2.0}]

    lassign [waveform $period] pwl falls
    bench::run_spice $folder ppm [bench::deck $settings "sampling window of $cell" [lines $period $pwl]]
    set rows [bench::read_columns [file join $folder ppm.txt] {v(pwm) v(ppm)}]
    set found [windows [bench::pulses $rows 2 $half PPM] $falls $period]

    set widths [lmap window $found { expr {[lindex $window 1] * 1e9} }]
    foreach window $found width $widths index [indices [llength $found]] {
        puts stdout [format "cycle %d: PPM from %.3f ns, %.4f ns wide" [expr {$index + 1}] \
            [expr {[lindex $window 0] * 1e9}] $width]
    }
    set dt [widest $widths]
    bench::figure dt_ns $dt
    bench::figure dt_fraction [expr {$dt * $rate * 1e-3}]
    bench::figure dt_error_pct [worst_error $widths $predicted]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { ppm::run }]
}

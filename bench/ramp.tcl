source [file join [file dirname [file normalize [info script]]] cycles.tcl]

namespace eval ramp {
    # Steps of PL under VREF in units of swing, set by SW_INIT one cycle each.
    # The first two give the pedestal as their intercept, the last the full
    # scale. A whole swing ended its pulse after the ramp window at ss, where
    # SW_STT cut it, so the last step is 0.8 swing and is scaled up.
    variable steps {0.1 0.2 0.8}
    # A pulse that ends this close to the end of the ramp window was cut.
    variable cut 2e-9
    # A lead cycle at half the swing comes first, because the first cycle
    # starts from the operating point and its pulse ran about 1 ns longer at
    # tt than the same step in a later cycle.
    variable lead 0.5
}

# DECK

proc ramp::plan {spec} {
    variable steps
    variable lead
    set bottom [lindex [dict get $spec gate_range] 0]
    set levels [concat $lead $steps]
    set init [dict create]
    foreach level $levels index [cycles::indices [llength $levels]] {
        dict set init $index [format %.6g [expr {[dict get $spec vref] - $level * [dict get $spec swing]}]]
    }
    dict create count [llength $levels] vnon [lrepeat [llength $levels] $bottom] init $init
}

# FIGURES

# Pedestal and full scale from pulse widths at steps in units of swing, as
# {pedestal full_scale}. The pedestal is the intercept of the line through
# the first two steps, and the full scale is the width at the last step less
# the pedestal, scaled to one swing.
proc ramp::full_scale {steps widths} {
    if {[llength $steps] != 3 || [llength $widths] != 3} {
        heimap::fail "the full scale needs three steps and three widths, not [llength $steps] and [llength $widths]"
    }
    foreach value [concat $steps $widths] {
        if {![heimap::is_number $value]} { heimap::fail "'$value' is not a number" }
    }
    lassign $steps low high whole
    lassign $widths short long full
    if {$low >= $high || $whole <= $high || $whole > 1.0 + 1e-9} {
        heimap::fail "the steps $steps are not two rising small steps and a larger one of at most one swing"
    }
    if {$long <= $short} {
        heimap::fail [format "the pulse at %.2f swing (%.3f ns) is no longer than at %.2f swing (%.3f ns), so no pedestal can be drawn" \
            $high [expr {$long * 1e9}] $low [expr {$short * 1e9}]]
    }
    set pedestal [expr {($high * $short - $low * $long) / ($high - $low)}]
    list $pedestal [expr {($full - $pedestal) / $whole}]
}

# MAIN

proc ramp::run {} {
    variable steps
    set settings [bench::settings]
    set spec [bench::specification $bench::predicted]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set predicted [bench::prediction $bench::predicted $corner {full_scale_ns pedestal_ns}]
    set period [cycles::period [bench::rate $spec]]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] $cycles::cell]
    set plan [ramp::plan $spec]
    set count [dict get $plan count]

    set rows [cycles::simulate $settings $spec $ports $period $plan ramp "full scale of $cycles::cell"]
    set found [cycles::pulses $rows $period $count [dict get $settings vdd]]
    set measured [cycles::indices $count]
    set pulses [cycles::single $found $measured]
    set widths [cycles::widths $pulses]
    set window_end [lindex [cycles::phase SW_COMP $period] 1]
    foreach pulse $pulses index $measured {
        if {[lindex $pulse 1] - $index * $period > $window_end - $ramp::cut} {
            heimap::fail [format "the pulse of cycle %d ends %.2f ns into the cycle, at the end of the ramp window, so it was cut" \
                [expr {$index + 1}] [expr {([lindex $pulse 1] - $index * $period) * 1e9}]]
        }
    }
    foreach width $widths index $measured level [concat $ramp::lead $steps] {
        puts stdout [format "cycle %d: PL at VREF - %.2f swing, PWM_OUT %.3f ns" [expr {$index + 1}] $level [expr {$width * 1e9}]]
    }
    lassign [full_scale $steps [lrange $widths 1 end]] pedestal full

    bench::figure pedestal_ns [expr {$pedestal * 1e9}]
    bench::figure predicted_pedestal_ns [dict get $predicted pedestal_ns]
    bench::figure pedestal_error_pct [bench::error_pct [expr {$pedestal * 1e9}] [dict get $predicted pedestal_ns]]
    bench::figure full_scale_ns [expr {$full * 1e9}]
    bench::figure predicted_full_scale_ns [dict get $predicted full_scale_ns]
    bench::figure full_scale_error_pct [bench::error_pct [expr {$full * 1e9}] [dict get $predicted full_scale_ns]]
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { ramp::run }]
}

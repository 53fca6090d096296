source [file join [file dirname [file normalize [info script]]] cycles.tcl]

namespace eval supply {
    variable sources {vdd vref bias}
    # A pulse that ends this soon after SW_STT falls was cut short by the
    # end of the ramp window.
    variable cut 2e-9
}

# DECK

# SW_INIT sets the first cycle's step, the one that the tool's prediction
# takes, and no other.
proc supply::plan {spec} {
    set levels [heimap::supply::levels $spec]
    dict create count [llength $levels] vnon $levels \
        init [dict create 0 [format %.6g [expr {[dict get $spec vref] - $heimap::supply::init_step * [dict get $spec swing]}]]] \
        vectors {i(vdd) i(vref) i(vbias)}
}

# FIGURES

# Mean of a column over a span of time, by the trapezoid rule on the
# record's own points
proc supply::mean {rows column from to} {
    if {$to <= $from} { heimap::fail "no span from $from to $to to take a mean over" }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$from < $first - 1e-15 || $to > $last + 1e-15} {
        heimap::fail "the span $from to $to lies outside the run ($first to $last)"
    }
    set area 0.0
    set before [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign [list [lindex $before 0] [lindex $row 0] [lindex $before $column] [lindex $row $column]] t0 t1 y0 y1
        set left [expr {max($from, $t0)}]
        set right [expr {min($to, $t1)}]
        if {$right > $left && $t1 > $t0} {
            set slope [expr {($y1 - $y0) / ($t1 - $t0)}]
            set area [expr {$area + ($y0 + $slope * (($left + $right) / 2.0 - $t0)) * ($right - $left)}]
        }
        set before $row
    }
    expr {$area / ($to - $from)}
}

# The mean current that each source delivers over a span, in A. ngspice
# gives a source's current as positive into its + node, so the delivered
# current is its negative.
proc supply::delivered {rows from to} {
    variable sources
    set found [dict create]
    foreach name $sources index [cycles::indices [llength $sources]] {
        dict set found $name [expr {-[mean $rows [expr {$index + 3}] $from $to]}]
    }
    return $found
}

# VDD, VREF and the bias supply together, each with its sign
proc supply::total {delivered} {
    variable sources
    set total 0.0
    foreach name $sources {
        if {![dict exists $delivered $name]} { heimap::fail "no mean current of the $name source" }
        set total [expr {$total + [dict get $delivered $name]}]
    }
    return $total
}

proc supply::note {delivered} {
    set vref [dict get $delivered vref]
    if {$vref >= 0} { return "VREF delivers [format %.3f [expr {$vref * 1e6}]] uA on average" }
    return "VREF sinks [format %.3f [expr {-$vref * 1e6}]] uA on average, which is counted with its sign"
}

# MAIN

proc supply::run {} {
    variable cut
    set settings [bench::settings]
    set spec [bench::specification $bench::predicted]
    set corners [bench::matching_corners $bench::predicted $settings]
    if {[llength $corners] > 1} {
        heimap::fail "prediction [heimap::relative $bench::predicted] has [llength $corners] corners at the run's conditions, not one"
    }
    set predicted {}
    if {[llength $corners]} {
        set predicted [dict get [bench::prediction $bench::predicted [lindex $corners 0] {supply_ua}] supply_ua]
    }
    set period [cycles::period [bench::rate $spec]]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] $cycles::cell]
    set plan [plan $spec]
    set count [dict get $plan count]

    set rows [cycles::simulate $settings $spec $ports $period $plan supply "supply current of $cycles::cell"]
    set found [cycles::pulses $rows $period $count [dict get $settings vdd]]
    set end [lindex [cycles::phase SW_STT $period] 1]
    set valid 0
    set overruns 0
    foreach cycle $found level [dict get $plan vnon] index [cycles::indices $count] {
        lassign $cycle pwm ppm
        set widths [lmap width [cycles::widths $pwm] { format %.3f [expr {$width * 1e9}] }]
        set note ""
        foreach pulse $pwm {
            set fall [expr {[lindex $pulse 1] - $index * $period}]
            if {$fall >= $end && $fall < $end + $cut} {
                incr overruns
                set note " cut at the end of the ramp window"
            }
        }
        if {[llength $pwm] == 1 && [llength $ppm] == 1} { incr valid }
        if {![llength $widths]} { set widths none }
        puts stdout [format "cycle %2d: PWM_OUT %s ns%s, %d PPM_OUT, then a sample at VNON %.4f V" [expr {$index + 1}] \
            [join $widths {, }] $note [llength $ppm] $level]
    }

    set delivered [delivered $rows 0 [expr {$count * $period}]]
    set idd [expr {[total $delivered] * 1e6}]
    puts stdout [note $delivered]
    bench::figure idd_vdd_ua [expr {[dict get $delivered vdd] * 1e6}]
    bench::figure idd_vref_ua [expr {[dict get $delivered vref] * 1e6}]
    bench::figure idd_bias_ua [expr {[dict get $delivered bias] * 1e6}]
    bench::figure idd_ua $idd
    bench::figure valid_cycles $valid
    bench::figure window_overruns $overruns
    if {$predicted ne {}} {
        bench::figure predicted_supply_ua $predicted
        bench::figure idd_error_pct [bench::error_pct $idd $predicted]
    } else {
        puts stdout "predicted.json holds no corner at [dict get $settings process], [dict get $settings temp] C and [dict get $settings vdd] V, so no idd_error_pct is printed"
    }
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { supply::run }]
}

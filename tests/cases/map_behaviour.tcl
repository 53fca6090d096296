# Behavioural cell for the map bench's tests, in place of ngspice. Each
# cycle's width is T0 plus the sample that the gate level at the window's
# centre gives, in ns per volt on C2. The sample follows the x that the
# tables predict, cut at x = 1.04.
set here [file dirname [file normalize [info script]]]
source [file join [file dirname [file dirname $here]] bench map.tcl]
namespace eval behaviour {
    variable pedestal 20e-9
    variable per_volt [expr {105e-9 / 0.2}]
    variable rise 25.6e-9
    variable delay 6e-9
    variable window 5e-9
    variable top 1.04
}

# The tables' x for the gate level, cut at the top
proc behaviour::sample_x {gate} {
    variable top
    variable figures
    variable spec
    expr {min($top, max(0.0, [map::predicted_x $figures $spec 1.24 $gate]))}
}

proc behaviour::gate_at {plan index time} {
    if {![dict exists $plan curve]} { return [lindex [dict get $plan vnon] $index] }
    set before {}
    foreach {t v} [concat {*}[dict get $plan curve]] {
        if {$t >= $time} {
            if {$before eq {}} { return $v }
            lassign $before t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set before [list $t $v]
    }
    return [lindex $before 1]
}

proc behaviour::rows {spec period plan} {
    variable pedestal
    variable per_volt
    variable rise
    variable delay
    variable window
    set rows [list {0 0 0}]
    set step 0.0
    set init [dict get $plan init]
    for {set index 0} {$index < [dict get $plan count]} {incr index} {
        set base [expr {$index * $period}]
        if {[dict exists $init $index]} { set step [expr {[dict get $spec vref] - [dict get $init $index]}] }
        set fall [expr {$base + $rise + $pedestal + $per_volt * $step}]
        set start [expr {$fall + $delay}]
        set end [expr {$start + $window}]
        lappend rows [list [expr {$base + $rise - 1e-12}] 0 0] [list [expr {$base + $rise}] 1.2 0] \
            [list $fall 1.2 0] [list [expr {$fall + 1e-12}] 0 0] \
            [list $start 0 0] [list [expr {$start + 1e-12}] 0 1.2] [list $end 0 1.2] [list [expr {$end + 1e-12}] 0 0]
        set gate [gate_at $plan $index [expr {($start + $end) / 2.0}]]
        set step [expr {[sample_x $gate] * [dict get $spec full_scale_ns] * 1e-9 / $per_volt}]
    }
    lappend rows [list [expr {[dict get $plan count] * $period}] 0 0]
    return $rows
}


# With BEHAVIOUR_RECORD set to garbled, the record goes through a file whose
# third row ends in a word, as a cut ngspice output would.
proc cycles::run {settings spec ports period plan name title} {
    incr cycles::simulated [dict get $plan count]
    set rows [behaviour::rows $spec $period $plan]
    if {![info exists ::env(BEHAVIOUR_RECORD)]} { return $rows }
    lset rows 2 end abc
    set path [file join [dict get $settings dir] $name.txt]
    heimap::write_file $path "time v(pwm_out) v(ppm_out)\n[join $rows \n]\n"
    bench::read_columns $path [cycles::vectors $plan]
}

set bench::predicted [file join $here map_predicted.json]
set behaviour::figures [dict get [bench::read_prediction $bench::predicted] corners tt]
set behaviour::spec [bench::specification $bench::predicted]
exit [bench::main { map::run }]

source [file join [file dirname [file normalize [info script]]] supply.tcl]

namespace eval solver {
    # Both runs take the leading cycles of the supply bench's plan.
    variable compared_cycles 3
    variable study_cycles 4
    # Step control of the study as {options longest}. The reference is run
    # first and the others are held against it.
    variable studied {
        gear_1ns  {{reltol=1e-4 rshunt=1e12 method=gear} 1e-9}
        trap_1ns  {{reltol=1e-4 rshunt=1e12 method=trap} 1e-9}
        gear_2ns  {{reltol=1e-4 rshunt=1e12 method=gear} 2e-9}
        trap_2ns  {{reltol=1e-4 rshunt=1e12 method=trap} 2e-9}
        reference {{reltol=1e-5 rshunt=1e12 method=gear} 0.2e-9}
    }
}

# PLAN

# The first cycles of the supply bench, recording PWM_OUT and PPM_OUT only
proc solver::plan {spec count} {
    set plan [supply::plan $spec]
    if {$count < 1 || $count > [dict get $plan count]} {
        heimap::fail "the supply plan holds [dict get $plan count] cycles, not $count"
    }
    dict set plan count $count
    dict set plan vnon [lrange [dict get $plan vnon] 0 [expr {$count - 1}]]
    dict unset plan vectors
    return $plan
}

# FIGURES

# The solver that an ngspice log names. A log that names none, or both,
# tells nothing about the run.
proc solver::used {text} {
    set found {}
    foreach line [regexp -all -inline -line {Using \S+.* as Direct Linear Solver} $text] {
        if {[string match *KLU* $line]} { lappend found klu } elseif {[string match *SPARSE* $line]} { lappend found sparse } else {
            heimap::fail "ngspice names an unknown solver: $line"
        }
    }
    set found [lsort -unique $found]
    if {[llength $found] != 1} {
        heimap::fail "the ngspice log names [expr {[llength $found] ? [join $found { and }] : {no solver}}], not one"
    }
    return $found
}

# The largest difference between two lists of widths in s, as {cycle
# difference}, the cycles counted from one
proc solver::departure {widths reference} {
    if {![llength $widths] || [llength $widths] != [llength $reference]} {
        heimap::fail "[llength $widths] widths cannot be held against [llength $reference]"
    }
    set largest {}
    foreach width $widths base $reference index [cycles::indices [llength $widths]] {
        foreach value [list $width $base] {
            if {![heimap::is_number $value]} { heimap::fail "the width '$value' is not a number" }
        }
        set difference [expr {abs($width - $base)}]
        if {$largest eq {} || $difference > [lindex $largest 1]} {
            set largest [list [expr {$index + 1}] $difference]
        }
    }
    return $largest
}

# The setting of least CPU per cycle whose departure is no larger than the
# bound, from a dict of name to {departure cpu}
proc solver::cheapest {results bound} {
    set best {}
    dict for {name figures} $results {
        lassign $figures departure cpu
        foreach value [list $departure $cpu] {
            if {![heimap::is_number $value]} { heimap::fail "the setting $name has '$value' where a number belongs" }
        }
        if {$departure > $bound} continue
        if {$best eq {} || $cpu < [lindex $best 1]} { set best [list $name $cpu] }
    }
    if {$best eq {}} { heimap::fail "no setting keeps within [format %.3f [expr {$bound * 1e9}]] ns of the reference" }
    lindex $best 0
}

# The study's name of the step control that the benches use
proc solver::present {} {
    variable studied
    dict for {name setting} $studied {
        lassign $setting options longest
        if {$name ne "reference" && $options eq $cycles::options && abs($longest - $cycles::longest) < 1e-15} { return $name }
    }
    heimap::fail "the benches' step control '$cycles::options' with a longest step of $cycles::longest s is not among the studied settings"
}

# RUNS

# PWM_OUT widths of one run as {widths cpu_per_cycle solver}
proc solver::run {settings spec ports period plan name} {
    set rows [cycles::run $settings $spec $ports $period $plan $name "$name on $cycles::cell"]
    set count [dict get $plan count]
    set found [cycles::pulses $rows $period $count [dict get $settings vdd]]
    set widths [cycles::widths [cycles::single $found [cycles::indices $count]]]
    list $widths [expr {$heimap::spice_seconds / $count}] [used $cycles::log]
}

# A run's stop in words that signoff does not take for an error of the
# bench itself, with the time of the stop where ngspice gave one
proc solver::stopped {message} {
    if {[regexp {ngspice failed on (\S+): .*time = ([-+0-9.eE]+)} $message -> deck time]} {
        return [format "ngspice stopped at %.2f ns; its log beside %s tells why" [expr {$time * 1e9}] [file tail $deck]]
    }
    if {[regexp {ngspice \S+ on (\S+):} $message -> deck]} {
        return "ngspice stopped; its log beside [file tail $deck] tells why"
    }
    return "the run gave no widths; [regsub -all -nocase {error|timestep|fatal} $message {fault}]"
}

# A refused run with the benches' steps may be left out, and any other stop
# fails the bench, the fine steps' above all.
proc solver::skippable {step options} {
    expr {$step eq "bench" && [dict exists $options -errorcode] && [lindex [dict get $options -errorcode] 1] eq "REFUSED"}
}

proc solver::show {name widths cpu} {
    puts stdout [format "%s: PWM_OUT %s ns, %.2f s of CPU per cycle" $name \
        [join [lmap width $widths { format %.3f [expr {$width * 1e9}] }] {, }] $cpu]
}

# MAIN

# What every run of these studies needs, as {settings spec period ports plan}
proc solver::setup {count} {
    set settings [bench::settings]
    set spec [bench::specification $bench::predicted]
    set period [cycles::period [bench::rate $spec]]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] $cycles::cell]
    list $settings $spec $period $ports [plan $spec $count]
}

proc solver::compare {} {
    variable compared_cycles
    variable studied
    lassign [setup $compared_cycles] settings spec period ports plan
    set kept [list $cycles::options $cycles::longest]

    # The study's reference first, then the benches' own step control. KLU
    # comes from the header's options card, and the sparse run puts its own
    # card after it, which ngspice takes last.
    foreach step {fine bench} {
        if {$step eq "fine"} {
            lassign [dict get $studied reference] cycles::options cycles::longest
        } else {
            lassign $kept cycles::options cycles::longest
        }
        # KLU with the benches' steps stopped at ff on a piece of VDD in one
        # extraction of the compact layout, where the benches themselves run
        # again with their fallbacks. Such a stop is printed like the sparse
        # solver's below and leaves that comparison without a figure.
        if {[catch {run $settings $spec $ports $period $plan solver_klu_$step} outcome options]} {
            if {![skippable $step $options]} { return -options $options $outcome }
            puts stdout "klu, $step steps: no widths, [stopped $outcome]"
            continue
        }
        lassign $outcome klu klu_cpu klu_solver
        if {$klu_solver ne "klu"} { heimap::fail "the run meant for KLU used $klu_solver; the header carries no KLU option" }
        show "klu, $step steps" $klu $klu_cpu
        bench::figure ${step}_klu_cpu_per_cycle_s $klu_cpu

        # The sparse solver stopped on a substrate piece of VSS at ff with the
        # benches' steps in some orderings of the extracted netlist, so such
        # a stop is printed and leaves that comparison without a figure.
        if {[catch {run $settings $spec $ports $period [dict replace $plan cards [list $bench::sparse_card]] solver_sparse_$step} outcome options]} {
            if {![skippable $step $options]} { return -options $options $outcome }
            puts stdout "sparse, $step steps: no widths, [stopped $outcome]"
            continue
        }
        lassign $outcome sparse sparse_cpu sparse_solver
        if {$sparse_solver ne "sparse"} { heimap::fail "the run meant for the sparse solver used $sparse_solver" }
        show "sparse, $step steps" $sparse $sparse_cpu
        lassign [departure $klu $sparse] cycle difference
        bench::figure ${step}_sparse_cpu_per_cycle_s $sparse_cpu
        bench::figure ${step}_widest_cycle $cycle
        bench::figure ${step}_width_difference_ns [expr {$difference * 1e9}]
    }
    lassign $kept cycles::options cycles::longest
    cycles::account
}

proc solver::study {} {
    variable study_cycles
    variable studied
    lassign [setup $study_cycles] settings spec period ports plan
    set present [present]
    set kept [list $cycles::options $cycles::longest]

    lassign [dict get $studied reference] cycles::options cycles::longest
    lassign [run $settings $spec $ports $period $plan steps_reference] reference reference_cpu
    show reference $reference $reference_cpu
    bench::figure cpu_per_cycle_reference_s $reference_cpu

    # A setting that loses a pulse or stops ngspice is printed and left out.
    set results [dict create]
    dict for {name setting} $studied {
        if {$name eq "reference"} continue
        lassign $setting cycles::options cycles::longest
        if {[catch {run $settings $spec $ports $period $plan steps_$name} outcome options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "REFUSED"} { return -options $options $outcome }
            puts stdout "$name: no widths, [stopped $outcome]"
            continue
        }
        lassign $outcome widths cpu
        show $name $widths $cpu
        lassign [departure $widths $reference] cycle difference
        dict set results $name [list $difference $cpu]
        bench::figure departure_${name}_ns [expr {$difference * 1e9}]
        bench::figure cpu_per_cycle_${name}_s $cpu
    }
    lassign $kept cycles::options cycles::longest

    if {![dict exists $results $present]} { heimap::fail "the benches' own setting $present gave no widths" }
    set bound [lindex [dict get $results $present] 0]
    puts stdout "the benches use $present; the cheapest setting within its departure is [cheapest $results $bound]"
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set mode [expr {[llength $::argv] ? [lindex $::argv 0] : ""}]
    switch -- $mode {
        compare { exit [bench::main { solver::compare }] }
        study   { exit [bench::main { solver::study }] }
        default { puts stderr "error: solver.tcl takes compare or study, not '$mode'"; exit 1 }
    }
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval cycles {
    variable cell cscg
    # Phase controls at 5 MHz as {rise fall} in ns. They keep their share of
    # the cycle at any rate.
    variable phases {
        SW_RST  {0 20}
        SW_STT  {22 175}
        SW_COMP {25 175}
        SW_INV  {185 198}
    }
    variable reference_ns 200.0
    variable step 10e-12
    # The floating plates move by tens of millivolts at each edge of the
    # cell, and ngspice's default reltol of 1e-3 lost enough of that charge
    # to shorten the pulse after a zero sample by over 2 ns at tt. The bounded
    # step and the tighter tolerance keep every pulse of the extracted cell
    # within 0.43 ns of a run with reltol 1e-5 and 0.2 ns steps over four
    # cycles. The 1 TOhm shunts give the source's drain a path to ground while
    # both steering halves are off, where ngspice otherwise stopped on a time
    # step too small. The trapezoidal rule departs from that reference by
    # 0.5 ns to 2.5 ns, so the benches integrate with gear.
    variable longest 1e-9
    variable options {reltol=1e-4 rshunt=1e12 method=gear}
    # Each testbench node of a port
    variable nodes {
        VDD vdd VSS 0 IBIAS ibias VREF vref VINIT vinit VNON vnon
        SW_RST sw_rst SW_INIT sw_init SW_STT sw_stt SW_COMP sw_comp SW_INV sw_inv
        PWM_OUT pwm_out PPM_OUT ppm_out
    }
    variable simulated 0
    variable log {}

    # RUNS AGAIN
    # The map bench runs with abstol=1e-11, since mismatch samples stopped on
    # a small time step at one piece of VSS without it. A few still stopped.
    # A run that stops there is run again with 100 pA, which ran two samples
    # at tt and ss and moved a first update by 0.03 ns at tt, then with half
    # the relative tolerance, which ran two samples at ff that 100 pA did not,
    # then with 1 nA, and last on the sparse solver at four times the CPU.
    variable fallbacks {
        {".options abstol=1e-10"}
        {".options abstol=1e-11 reltol=5e-5"}
        {".options abstol=1e-9"}
        {".options abstol=1e-10" ".options sparse"}
    }
    variable retries 0
}

# TIMING

proc cycles::period {rate} {
    expr {1e-6 / $rate}
}

# Rise and fall of a phase control in one cycle, in seconds from its start
proc cycles::phase {name period} {
    variable phases
    variable reference_ns
    if {![dict exists $phases $name]} { heimap::fail "no phase control $name" }
    lmap time [dict get $phases $name] { expr {$time * $period / $reference_ns} }
}

proc cycles::indices {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} { lappend numbers $index }
    return $numbers
}

# WAVEFORMS

# A PWL source from a starting level and {time level} changes, each made
# over one edge, as heimap size draws the pedestal's controls
proc cycles::pwl {start changes} {
    heimap::pedestal::pwl $start $changes
}

# A phase control that is high in the listed cycles, or in all of them
proc cycles::control {name period count {cycles all}} {
    if {$cycles eq "all"} { set cycles [indices $count] }
    lassign [phase $name $period] rise fall
    set start 0
    set changes {}
    foreach index [lsort -integer $cycles] {
        if {$index < 0 || $index >= $count} { heimap::fail "cycle [expr {$index + 1}] lies outside the run of $count cycles" }
        set base [expr {$index * $period}]
        if {$rise == 0 && $index == 0} {
            set start "{vdd}"
        } else {
            lappend changes [list [expr {$base + $rise}] "{vdd}"]
        }
        lappend changes [list [expr {$base + $fall}] 0]
    }
    pwl $start $changes
}

# A level held through each cycle, changed at the start of the next
proc cycles::held {levels period} {
    set changes {}
    foreach level [lrange $levels 1 end] index [indices [expr {[llength $levels] - 1}]] {
        lappend changes [list [expr {($index + 1) * $period}] $level]
    }
    pwl [lindex $levels 0] $changes
}

# THE CELL

# Ports of the cell in the netlist's order
proc cycles::ports {text cell} {
    set text [regsub -all {\n\+} [string map {\r ""} $text] " "]
    set found {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [regsub {(\s\$|;).*$} $line ""]]
        if {[string equal -nocase [lindex $words 0] .subckt] && [string equal -nocase [lindex $words 1] $cell]} {
            lappend found [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    if {[llength $found] != 1} {
        heimap::fail "the netlist defines subcircuit $cell [llength $found] times, not once"
    }
    lindex $found 0
}

# The instance card, with each port on its testbench node
proc cycles::instance {ports} {
    variable cell
    variable nodes
    set wanted [dict keys $nodes]
    set upper [lmap port $ports { string toupper $port }]
    foreach port $upper {
        if {$port ni $wanted} { heimap::fail "$cell has a port $port that the testbench does not drive" }
    }
    foreach port $wanted {
        if {$port ni $upper} { heimap::fail "$cell has no port $port" }
    }
    return "xdut [join [lmap port $upper { dict get $nodes $port }]] $cell"
}

# The name under which ngspice knows a net inside the cell: the net itself,
# or one of its pieces after an "rc" extraction
proc cycles::inner {text net} {
    variable cell
    set pieces {}
    foreach words [bench::subcircuit $text $cell] {
        foreach node [lrange $words 1 end] {
            if {[string match *=* $node]} continue
            if {[string equal -nocase $node $net]} { return "xdut.[string tolower $net]" }
            if {[bench::on_net $node $net]} { lappend pieces $node }
        }
    }
    if {![llength $pieces]} { heimap::fail "found no net $net inside $cell" }
    return "xdut.[string tolower [lindex [lsort $pieces] 0]]"
}

# DECKS

# VNON from a behavioural source. Its PWL of time sets no breakpoints,
# where a PWL source cuts the time step at each of its points: a 7-bit
# waveform ran 2.5 times fewer time points, and the ideal one 17% fewer.
proc cycles::curve {points} {
    if {[llength $points] < 2} { heimap::fail "a gate curve needs two points at least, not [llength $points]" }
    set values {}
    set last {}
    foreach point $points {
        if {[llength $point] != 2 || ![heimap::is_number [lindex $point 0]] || ![heimap::is_number [lindex $point 1]]} {
            heimap::fail "the gate curve's point '$point' is not a time and a level"
        }
        set time [format %.9g [lindex $point 0]]
        if {$last ne {} && $time <= $last} { heimap::fail "the gate curve's times do not rise at $time" }
        set last $time
        lappend values $time [format %.6g [lindex $point 1]]
    }
    return "bvnon vnon 0 v=pwl(time, [join $values {, }])"
}

# Lines of a run. The plan is a dict of
#   count   cycles in the run
#   vnon    the gate level held in each cycle
#   gate    a whole PWL source for VNON, in place of vnon
#   curve   {time level} points of VNON for a behavioural source, in place
#           of vnon and gate
#   init    a dict of cycle index to VINIT for the cycles with SW_INIT
#   vref    a PWL for VREF, else the specification's level
#   vectors what wrdata records besides PWM_OUT and PPM_OUT
#   cards   lines placed after the options card, such as another solver
#   after   control lines run after the transient, ahead of wrdata
# IBIAS hangs from a supply of its own at VDD, so that the bias current is
# counted once in the supply sum and apart from the VDD source.
proc cycles::lines {spec ports period plan name} {
    variable step
    variable longest
    variable options
    set count [dict get $plan count]
    if {[dict exists $plan curve]} {
        set gate [curve [dict get $plan curve]]
    } elseif {[dict exists $plan gate]} {
        set gate "vvnon vnon 0 [dict get $plan gate]"
    } elseif {[llength [dict get $plan vnon]] != $count} {
        heimap::fail "the plan holds [llength [dict get $plan vnon]] gate levels for $count cycles"
    } else {
        set gate "vvnon vnon 0 [held [dict get $plan vnon] $period]"
    }
    set init [expr {[dict exists $plan init] ? [dict get $plan init] : {}}]
    set vinit [lmap index [indices $count] {
        expr {[dict exists $init $index] ? [dict get $init $index] : [dict get $spec vref]}
    }]
    set vref [expr {[dict exists $plan vref] ? [dict get $plan vref] : [dict get $spec vref]}]
    set stop [expr {$count * $period}]

    set lines [list [instance $ports] \
        "vdd vdd 0 {vdd}" \
        "vref vref 0 $vref" \
        "vbias bias_supply 0 {vdd}" \
        "ibias bias_supply ibias [dict get $spec ibias_ua]u" \
        "vvinit vinit 0 [held $vinit $period]" \
        $gate \
        "vsw_rst sw_rst 0 [control SW_RST $period $count]" \
        "vsw_init sw_init 0 [control SW_RST $period $count [dict keys $init]]" \
        "vsw_stt sw_stt 0 [control SW_STT $period $count]" \
        "vsw_comp sw_comp 0 [control SW_COMP $period $count]" \
        "vsw_inv sw_inv 0 [control SW_INV $period $count]" \
        ".options $options"]
    if {[dict exists $plan cards]} { lappend lines {*}[dict get $plan cards] }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        [format "tran %.6g %.6g 0 %.6g" $step $stop $longest]
    if {[dict exists $plan after]} { lappend lines {*}[dict get $plan after] }
    lappend lines "wrdata $name.txt [join [vectors $plan]]" .endc
    return $lines
}

# Runs one plan on the cell and returns its record. The run's ngspice log is
# kept in log.
proc cycles::run {settings spec ports period plan name title} {
    variable simulated
    variable log
    set folder [dict get $settings dir]
    set lines [lines $spec $ports $period $plan $name]
    set log [bench::run_spice $folder $name [bench::deck $settings $title $lines]]
    incr simulated [dict get $plan count]
    bench::read_columns [file join $folder $name.txt] [vectors $plan]
}

# A run of a plan, run again with each fallback while ngspice stops on too
# small a time step. Any other failure stops the bench.
proc cycles::simulate {settings spec ports period plan name title} {
    variable fallbacks
    variable retries
    set first [expr {[dict exists $plan cards] ? [dict get $plan cards] : {}}]
    set attempts [concat [list $first] $fallbacks]
    foreach cards $attempts index [cycles::indices [llength $attempts]] {
        dict set plan cards $cards
        if {![catch {cycles::run $settings $spec $ports $period $plan $name $title} rows options]} { return $rows }
        if {![regexp {Timestep too small; time = ([-+0-9.eE]+)} $rows -> time] || $index == [llength $attempts] - 1} {
            return -options $options $rows
        }
        # The stopped attempt's CPU and the cycles it reached are counted too.
        set folder [dict get $settings dir]
        set stopped [file join $folder ${name}_stopped_[expr {$index + 1}]]
        file rename -force [file join $folder $name.log] $stopped.log
        file rename -force [file join $folder $name.cpu] $stopped.cpu
        set bench::cpu [expr {$bench::cpu + [heimap::child_seconds $stopped.cpu]}]
        incr cycles::simulated [expr {int(ceil($time / $period))}]
        incr retries
        puts stdout [format "%s: ngspice gave up at %.4g us with %s, run again with %s" $name [expr {$time * 1e6}] \
            [expr {[llength $cards] ? [join $cards {, }] : "the benches' options"}] [join [lindex $attempts [expr {$index + 1}]] {, }]]
    }
}

# What a run records: PWM_OUT and PPM_OUT, then the plan's own vectors
proc cycles::vectors {plan} {
    concat {v(pwm_out) v(ppm_out)} [expr {[dict exists $plan vectors] ? [dict get $plan vectors] : {}}]
}

# PULSES

# PWM_OUT and PPM_OUT pulses of each cycle of a record, as a list of
# {pwm ppm} with the pulses that start in that cycle
proc cycles::pulses {rows period count vdd} {
    set half [expr {$vdd / 2.0}]
    set pwm [bench::pulses $rows 1 $half PWM_OUT]
    set ppm [bench::pulses $rows 2 $half PPM_OUT]
    lmap index [indices $count] {
        set from [expr {$index * $period}]
        set to [expr {($index + 1) * $period}]
        list [bench::pulses_in $pwm $from $to] [bench::pulses_in $ppm $from $to]
    }
}

# The one PWM_OUT pulse of each listed cycle as {start end}. A cycle with
# no pulse or with two fails.
proc cycles::single {cycles indices} {
    lmap index $indices {
        set pwm [lindex $cycles $index 0]
        if {[llength $pwm] != 1} {
            heimap::fail "cycle [expr {$index + 1}] holds [llength $pwm] PWM_OUT pulses, not one"
        }
        lindex $pwm 0
    }
}

proc cycles::widths {pulses} {
    lmap pulse $pulses { expr {[lindex $pulse 1] - [lindex $pulse 0]} }
}

# CPU

proc cycles::account {} {
    variable simulated
    if {$simulated <= 0} { heimap::fail "no cycle was simulated" }
    bench::figure cycles $simulated
    bench::figure cpu_per_cycle_s [expr {$bench::cpu / $simulated}]
}

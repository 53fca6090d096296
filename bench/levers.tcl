source [file join [file dirname [file normalize [info script]]] solver.tcl]

namespace eval levers {
    # Leading cycles of the supply plan
    variable study_cycles 4
    # Prefix of the logic's nets
    variable logic_prefix xlogic_
    variable mos_model {^sg13_(lv|hv)_[np]mos$}
    # Netlists in the order run
    variable variants {
        extracted     "as extracted"
        shorted       "with every resistor shorted"
        logic_shorted "with the logic's resistors shorted"
        added_logic   "with idle copies of the logic's devices"
    }
    # Time split in the rusage report
    variable shares {
        analysis {Total analysis time (seconds)}
        load     {Matrix load time}
        factor   {Matrix factor time}
        solve    {Matrix solve time}
    }
}

# READING THE CELL

# Ports and cards of a subcircuit. Each card is {kind name nodes tail}, the
# tail holding a value, or a model and its parameters.
proc levers::parse {text cell} {
    set ports [cycles::ports $text $cell]
    set cards [lmap words [bench::subcircuit $text $cell] { card $words }]
    dict create name $cell ports $ports cards $cards
}

# A card that the study cannot place fails, since a device left out would
# change the cost being measured.
proc levers::card {words} {
    variable mos_model
    set name [lindex $words 0]
    set line [join $words]
    switch -glob -nocase -- $name {
        r* - c* {
            set kind [expr {[string match -nocase r* $name] ? "resistor" : "capacitor"}]
            if {[llength $words] < 4 || ![value [lindex $words 3]] || ![parameters [lrange $words 4 end]]} {
                heimap::fail "cannot read the $kind card '$line'"
            }
            return [list $kind $name [lrange $words 1 2] [lrange $words 3 end]]
        }
        x* {
            set first [lsearch -glob $words *=*]
            if {$first < 0} { set first [llength $words] }
            if {![parameters [lrange $words $first end]]} {
                heimap::fail "cannot read the parameters of the device card '$line'"
            }
            set plain [lrange $words 1 [expr {$first - 1}]]
            set model [string tolower [lindex $plain end]]
            set nodes [lrange $plain 0 end-1]
            if {[regexp $mos_model $model]} {
                lassign {mos 4} kind terminals
            } elseif {$model eq "cap_cmim"} {
                lassign {mim 2} kind terminals
            } else {
                heimap::fail "the device card '$line' names no kit MOS device or MIM capacitor"
            }
            if {[llength $nodes] != $terminals} {
                heimap::fail "the $model card '$line' holds [llength $nodes] nodes, not $terminals"
            }
            return [list $kind $name $nodes [lrange $words [expr {$first - 1}] end]]
        }
        default {
            heimap::fail "cannot read the card '$line', which is no resistor, capacitor or kit device"
        }
    }
}

proc levers::value {word} {
    regexp -nocase {^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?[a-z]*$} $word
}

proc levers::parameters {words} {
    foreach word $words {
        if {![regexp {^[^=]+=[^=]+$} $word]} { return 0 }
    }
    return 1
}

# COUNTS

# Distinct nodes of the ports and cards, ground left out. ngspice folds the
# case of node names, and so does the count.
proc levers::nodes {cell} {
    set found [dict create]
    foreach node [dict get $cell ports] { dict set found [string tolower $node] 1 }
    foreach card [dict get $cell cards] {
        foreach node [lindex $card 2] { dict set found [string tolower $node] 1 }
    }
    dict unset found 0
    dict size $found
}

proc levers::count {cell kind} {
    llength [lsearch -all -index 0 -exact [dict get $cell cards] $kind]
}

proc levers::on_logic {node} {
    variable logic_prefix
    string match -nocase $logic_prefix* $node
}

# Whether a resistor is to be shorted: every one, or only the logic's, whose
# two nodes are both pieces of logic nets
proc levers::chosen {which nodes} {
    switch -- $which {
        every { return 1 }
        logic { expr {[on_logic [lindex $nodes 0]] && [on_logic [lindex $nodes 1]]} }
        default { heimap::fail "no shorting '$which'; the study shorts every resistor or the logic's" }
    }
}

proc levers::chosen_count {cell which} {
    set count 0
    foreach card [dict get $cell cards] {
        if {[lindex $card 0] eq "resistor" && [chosen $which [lindex $card 2]]} { incr count }
    }
    return $count
}

proc levers::logic_device {card} {
    if {[lindex $card 0] ne "mos"} { return 0 }
    foreach node [lindex $card 2] {
        if {[on_logic $node]} { return 1 }
    }
    return 0
}

proc levers::logic_count {cell} {
    set count 0
    foreach card [dict get $cell cards] {
        if {[logic_device $card]} { incr count }
    }
    return $count
}

# SHORTING

proc levers::root {variable key} {
    upvar 1 $variable parent
    while {[dict exists $parent $key]} { set key [dict get $parent $key] }
    return $key
}

# The name of each node that the chosen resistors join into a group, keyed
# by the lower-case node. A group that holds a port takes the port's name,
# else its least name. Two ports in one group would short two testbench
# sources, so they fail.
proc levers::groups {cell which} {
    set parent [dict create]
    set spelling [dict create]
    foreach card [dict get $cell cards] {
        lassign $card kind name nodes
        if {$kind ne "resistor" || ![chosen $which $nodes]} continue
        set roots {}
        foreach node $nodes {
            set key [string tolower $node]
            if {![dict exists $spelling $key]} { dict set spelling $key $node }
            lappend roots [root parent $key]
        }
        if {[lindex $roots 0] ne [lindex $roots 1]} { dict set parent [lindex $roots 0] [lindex $roots 1] }
    }
    if {![dict size $spelling]} {
        if {$which eq "logic"} {
            heimap::fail "[dict get $cell name] holds no resistor between two pieces of $levers::logic_prefix nets"
        }
        heimap::fail "[dict get $cell name] holds no resistor to short"
    }

    set fixed [dict create 0 0]
    foreach port [dict get $cell ports] { dict set fixed [string tolower $port] $port }
    set members [dict create]
    foreach key [dict keys $spelling] { dict lappend members [root parent $key] $key }

    set names [dict create]
    dict for {group keys} $members {
        set ports [lmap key $keys { expr {[dict exists $fixed $key] ? [dict get $fixed $key] : [continue]} }]
        if {[llength $ports] > 1} {
            heimap::fail "resistors join the ports [join $ports { and }] of [dict get $cell name], which cannot be merged into one node"
        }
        if {[llength $ports]} {
            set name [lindex $ports 0]
        } else {
            set name [lindex [lsort [lmap key $keys { dict get $spelling $key }]] 0]
        }
        foreach key $keys { dict set names $key $name }
    }
    return $names
}

# The cell with the chosen resistors shorted. Their nodes merge, and each
# capacitor whose two ends fall into one group is dropped.
proc levers::short {cell which} {
    set names [groups $cell $which]
    set cards {}
    foreach card [dict get $cell cards] {
        lassign $card kind name nodes tail
        if {$kind eq "resistor" && [chosen $which $nodes]} continue
        set nodes [lmap node $nodes {
            set key [string tolower $node]
            if {[dict exists $names $key]} { dict get $names $key } else { set node }
        }]
        if {$kind eq "capacitor" && [string equal -nocase [lindex $nodes 0] [lindex $nodes 1]]} continue
        lappend cards [list $kind $name $nodes $tail]
    }
    dict replace $cell cards $cards
}

# IDLE COPIES

proc levers::port {cell name} {
    set index [lsearch -exact -nocase [dict get $cell ports] $name]
    if {$index < 0} { heimap::fail "[dict get $cell name] has no port $name to tie the idle copies to" }
    lindex [dict get $cell ports] $index
}

# The cell with a copy of each logic MOS device, of the same model and
# parameters, tied to the cell's own VDD and VSS ports as {drain gate source
# bulk}. Each copy is on and conducts from rail to rail, which draws current
# from the testbench supply but leaves every node of the cell alone.
proc levers::add_idle {cell} {
    set vdd [port $cell VDD]
    set vss [port $cell VSS]
    set taken [lmap card [dict get $cell cards] { string tolower [lindex $card 1] }]
    set copies {}
    foreach card [dict get $cell cards] {
        if {![logic_device $card]} continue
        lassign $card kind name nodes tail
        set copy ${name}_idle
        if {[string tolower $copy] in $taken} {
            heimap::fail "[dict get $cell name] already holds a device $copy"
        }
        if {[string match -nocase *_nmos [lindex $tail 0]]} {
            set nodes [list $vdd $vdd $vss $vss]
        } else {
            set nodes [list $vss $vss $vdd $vdd]
        }
        lappend copies [list mos $copy $nodes $tail]
    }
    if {![llength $copies]} {
        heimap::fail "[dict get $cell name] holds no MOS device on a $levers::logic_prefix net to copy"
    }
    dict replace $cell cards [concat [dict get $cell cards] $copies]
}

# WRITING

proc levers::text {cell title} {
    set lines [list "* $title" ".subckt [dict get $cell name] [join [dict get $cell ports]]"]
    foreach card [dict get $cell cards] {
        lassign $card kind name nodes tail
        lappend lines [join [concat [list $name] $nodes $tail]]
    }
    lappend lines ".ends [dict get $cell name]"
    return [join $lines \n]\n
}

# RUNS

# A plan that has ngspice report its time split after the transient
proc levers::plan {plan} {
    dict replace $plan after [list "rusage all"]
}

# Each share of a run's time from ngspice's rusage report, in s
proc levers::times {text} {
    variable shares
    set values [bench::values $text [dict values $shares]]
    dict map {share line} $shares { dict get $values $line }
}

# One run on a netlist, as a dict of the PWM_OUT widths, the CPU per cycle,
# the time split and the circuit's equations
proc levers::run {settings spec ports period plan name netlist} {
    lassign [solver::run [dict replace $settings netlist $netlist] $spec $ports $period [plan $plan] $name] widths cpu solver
    if {$solver ne "klu"} { heimap::fail "the run $name used $solver, where the header asks for KLU" }
    set text $cycles::log
    dict create widths $widths cpu $cpu times [times $text] \
        equations [dict get [bench::values $text {{Circuit Equations}}] {Circuit Equations}]
}

proc levers::show {variant result} {
    set times [dict get $result times]
    puts stdout [format "%s: PWM_OUT %s ns, %.2f s of CPU per cycle, %d equations, ngspice's analysis %.2f s, load %.2f s, factor %.2f s, solve %.2f s" \
        $variant [join [lmap width [dict get $result widths] { format %.3f [expr {$width * 1e9}] }] {, }] \
        [dict get $result cpu] [dict get $result equations] \
        [dict get $times analysis] [dict get $times load] [dict get $times factor] [dict get $times solve]]
    flush stdout
}

# MAIN

proc levers::study {} {
    variable study_cycles
    variable variants
    lassign [solver::setup $study_cycles] settings spec period ports plan
    set text [heimap::read_file [dict get $settings netlist]]
    set folder [dict get $settings dir]

    # Netlists
    set extracted [parse $text $cycles::cell]
    set cells [dict create extracted $extracted shorted [short $extracted every] \
        logic_shorted [short $extracted logic] added_logic [add_idle $extracted]]
    dict for {variant cell} $cells {
        puts stdout [format "%s: %d nodes, %d resistors, %d capacitors, %d MOS devices" $variant \
            [nodes $cell] [count $cell resistor] [count $cell capacitor] [count $cell mos]]
    }

    # Runs
    # A run that stops or loses a pulse ends the study, since its cost would
    # not be the cost of the same work.
    set results [dict create]
    dict for {variant purpose} $variants {
        set netlist [file join $folder cscg_$variant.spice]
        heimap::write_file $netlist [text [dict get $cells $variant] "$cycles::cell $purpose, for the levers study"]
        if {[catch {run $settings $spec $ports $period $plan levers_$variant $netlist} result options]} {
            if {[lindex [dict get $options -errorcode] 1] ne "REFUSED"} { return -options $options $result }
            heimap::fail "the run on $cycles::cell $purpose failed: $result"
        }
        show $variant $result
        dict set results $variant $result
    }

    # Figures
    bench::figure mos_devices [count $extracted mos]
    bench::figure logic_devices [logic_count $extracted]
    bench::figure resistors [count $extracted resistor]
    bench::figure logic_resistors [chosen_count $extracted logic]
    bench::figure nodes_extracted [nodes $extracted]
    bench::figure nodes_shorted [nodes [dict get $cells shorted]]
    bench::figure nodes_logic_shorted [nodes [dict get $cells logic_shorted]]
    dict for {variant result} $results {
        bench::figure cpu_per_cycle_${variant}_s [dict get $result cpu]
        dict for {share seconds} [dict get $result times] {
            bench::figure ${share}_per_cycle_${variant}_s [expr {$seconds / $study_cycles}]
        }
    }
    set base [dict get $results extracted cpu]
    bench::figure rc_nodes_saving_s [expr {$base - [dict get $results shorted cpu]}]
    bench::figure logic_wiring_saving_s [expr {$base - [dict get $results logic_shorted cpu]}]
    bench::figure logic_devices_saving_s [expr {[dict get $results added_logic cpu] - $base}]
    foreach variant {shorted logic_shorted added_logic} {
        lassign [solver::departure [dict get $results $variant widths] [dict get $results extracted widths]] cycle change
        bench::figure pwm_width_change_${variant}_ns [expr {$change * 1e9}]
    }
    cycles::account
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { levers::study }]
}

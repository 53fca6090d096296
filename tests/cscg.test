source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# The default sizes of every cell, the whole cell's among them
proc whole_sizes {} {
    set cells [default_cells]
    set sizes [dict create]
    foreach cell {cscg_sampler cscg_ramp cscg_comparator cscg_ppm cscg_logic cscg_init cscg_bias} { dict set sizes $cell [dict get $cells $cell] }
    dict set sizes cscg [heimap::cscg::size $sizes]
}

proc whole_netlist {name} {
    set sizes [whole_sizes]
    set path [file join [fresh_folder $name] cscg.spice]
    heimap::netlist::write cscg [dict get $sizes cscg] $path test schematic {} $sizes
    heimap::read_file $path
}

# The connections of the whole cell, sub-cell port to net
set connections {
    XSAMPLER    {VNON VNON PPM PPM_OUT S1 S1 S2 S2 PL PL PM PM VREF VREF VDD VDD VSS VSS}
    XRAMP       {IBIAS IBIAS EN PWM_OUT PM PM PR PR VDD VDD VSS VSS}
    XCOMPARATOR {PR PR SW_RST SW_RST SW_INV SW_INV OUT cmp_out NBIAS nbias VDD VDD VSS VSS}
    XPPM        {PWM sample PPM PPM_OUT VDD VDD VSS VSS}
    XLOGIC      {SW_RST SW_RST SW_STT SW_STT SW_COMP SW_COMP OUT cmp_out PWM PWM_OUT S1 S1 S2 S2 SAMPLE sample VDD VDD VSS VSS}
    XINIT       {SW_INIT SW_INIT VINIT VINIT PL PL VDD VDD VSS VSS}
    XBIAS       {IBIAS IBIAS NBIAS nbias VDD VDD VSS VSS}
}

# NETLIST
test cscg-1 {the netlist holds each sub-cell once, then cscg with every port and each instance's nodes in its cell's port order, and no m=} -body {
    set text [whole_netlist cscg_netlist]
    set ports [dict create]
    foreach {line cell names} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} $text] { dict lappend ports $cell {*}$names }
    set found [list [lsort [dict keys $ports]] [dict get $ports cscg] [regexp {\mm=} $text]]
    dict for {card expected} $::connections {
        regexp -line "^$card (.*) (\\S+)\$" $text -> nodes cell
        set wired {}
        foreach port [dict get $ports $cell] node $nodes { lappend wired $port $node }
        lappend found [expr {$wired eq $expected}]
    }
    return $found
} -result {{cscg cscg_bias cscg_comparator cscg_init cscg_logic cscg_ppm cscg_ramp cscg_sampler} {VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT} 0 1 1 1 1 1 1 1}

test cscg-2 {an instance of a cell that is not registered is refused} -body {
    set sizes [whole_sizes]
    dict set sizes cscg logic model cscg_latch
    heimap::netlist::write cscg [dict get $sizes cscg] [file join [fresh_folder cscg_unknown] cscg.spice] test schematic {} $sizes
} -returnCodes error -result {logic of cscg is of cscg_latch, which is neither a registered cell nor a device model}

test cscg-3 {an instance with one node too few is refused} -setup {
    heimap::netlist::define cscg_short {ports {PWM PPM VDD VSS} devices {"generator" {ppm {PWM PPM VDD}}}}
} -body {
    set sizes [whole_sizes]
    dict set sizes cscg_short ppm model cscg_ppm
    heimap::netlist::write cscg_short [dict get $sizes cscg_short] [file join [fresh_folder cscg_short] cscg_short.spice] test schematic {} $sizes
} -cleanup {
    dict unset heimap::netlist::cells cscg_short
} -returnCodes error -result {instance ppm of cscg_short has 3 nodes, but cscg_ppm has 4 ports (PWM PPM VDD VSS)}

test cscg-4 {sizes without a sub-cell of the whole cell are refused} -body {
    set sizes [dict remove [whole_sizes] cscg_init]
    heimap::netlist::write cscg [dict get $sizes cscg] [file join [fresh_folder cscg_missing] cscg.spice] test schematic {} $sizes
} -returnCodes error -result {sizes hold no cell cscg_init}

# ASSEMBLY
test cscg-5 {the assembly refuses a net on a pin that its sub-cell does not have} -body {
    set sizes [whole_sizes]
    set nets [heimap::assembly::nets cscg $sizes]
    dict lappend nets PM {ramp PL}
    heimap::assembly::script cscg $sizes $nets
} -returnCodes error -result {assembly of cscg: net PM takes pin PL of ramp, which cscg_ramp does not have}

test cscg-6 {a floor plan that leaves out an instance is refused} -setup {
    set kept $heimap::assembly::plans
    dict set heimap::assembly::plans cscg rows {{logic} {ppm bias} {comparator} {sampler ramp}}
} -body {
    heimap::assembly::script cscg [whole_sizes]
} -cleanup {
    set heimap::assembly::plans $kept
} -returnCodes error -result {assembly of cscg: the floor plan does not place init}

test cscg-7 {every net's metal is one piece with its pins' metal and its port label, and a cut wire is found} -body {
    heimap::assembly::script cscg [whole_sizes]
    set clean [heimap::assembly::check]
    set kept $heimap::assembly::shapes
    lassign [dict get $heimap::assembly::routes PR] wires
    set wire {}
    foreach shape [lsearch -all -inline -regexp $wires {^m[45] }] {
        lassign $shape layer x1 y1 x2 y2
        if {$wire eq {} || $x2 - $x1 + $y2 - $y1 > [lindex $wire 3] - [lindex $wire 1] + [lindex $wire 4] - [lindex $wire 2]} { set wire $shape }
    }
    set drawn [list [lindex $wire 0] {*}[lmap value [lrange $wire 1 4] { heimap::assembly::snap $value }] PR]
    set heimap::assembly::shapes [lsearch -all -inline -not -exact $kept $drawn]
    set removed [expr {[llength $kept] - [llength $heimap::assembly::shapes]}]
    set cut [heimap::assembly::check]
    set heimap::assembly::shapes $kept
    list $clean $removed [string match {net PR is in * pieces} [join $cut]]
} -result {{} 1 1}

test cscg-8 {nothing of the top level but the shield and its ties lies over a plate, and every port label lies on the die's edge} -body {
    heimap::assembly::script cscg [whole_sizes]
    set over 0
    foreach name {sampler ramp} {
        set leaf [heimap::assembly::leaf [dict get [heimap::assembly::instances cscg [whole_sizes]] $name cell] [whole_sizes]]
        set plate [heimap::assembly::moved [dict get $leaf plate] {*}[dict get $heimap::assembly::placed $name]]
        foreach shape $heimap::assembly::shapes {
            if {[lindex $shape 5] eq "VSS" && [lindex $shape 0] in {m4 via3}} continue
            if {[lindex $shape 0] in {m4 m5 via4 via5} && [heimap::assembly::gap [lrange $shape 1 4] $plate] <= 0.0} { incr over }
        }
    }
    lassign [heimap::assembly::extent] x1 y1 x2 y2
    set edges [lmap label $heimap::assembly::labels {
        lassign $label text layer x y
        expr {abs($x - $x1) < 0.35 || abs($x - $x2) < 0.35 ? [continue] : $text}
    }]
    list $over [llength $heimap::assembly::labels] $edges
} -result {0 13 {}}

# Share of a box that a list of boxes covers, the boxes not overlapping
proc covered {box boxes} {
    lassign $box x1 y1 x2 y2
    set area 0.0
    foreach other $boxes {
        lassign $other ox1 oy1 ox2 oy2
        set w [expr {min($x2, $ox2) - max($x1, $ox1)}]
        set h [expr {min($y2, $oy2) - max($y1, $oy1)}]
        if {$w > 0 && $h > 0} { set area [expr {$area + $w * $h}] }
    }
    expr {$area / (($x2 - $x1) * ($y2 - $y1))}
}

test cscg-9 {a Metal4 plane on VSS lies under most of each plate and is tied down to VSS by stacks under it} -body {
    heimap::assembly::script cscg [whole_sizes]
    set found {}
    foreach name {sampler ramp} {
        set leaf [heimap::assembly::leaf [dict get [heimap::assembly::instances cscg [whole_sizes]] $name cell] [whole_sizes]]
        set plate [heimap::assembly::moved [dict get $leaf plate] {*}[dict get $heimap::assembly::placed $name]]
        set shields {}
        set ties 0
        foreach shape $heimap::assembly::shapes {
            lassign $shape layer bx1 by1 bx2 by2 net
            if {$net ne "VSS" || [heimap::assembly::gap [list $bx1 $by1 $bx2 $by2] $plate] > 0.0} continue
            if {$layer eq "m4" && $bx2 - $bx1 > 5.0} { lappend shields [list $bx1 $by1 $bx2 $by2] }
            if {$layer eq "via3"} { incr ties }
        }
        lappend found $name [expr {[covered $plate $shields] > 0.9}] [expr {$ties >= 1}]
    }
    return $found
} -result {sampler 1 1 ramp 1 1}

test cscg-10 {a floor plan's entry must be an instance with a number, and a plate goes over or beside} -setup {
    set kept $heimap::assembly::plans
} -body {
    set found {}
    foreach change {{rows {{logic} {sampler init bias {ramp wide}} {comparator ppm}}} {plates under}} {
        set heimap::assembly::plans $kept
        dict set heimap::assembly::plans cscg {*}$change
        catch { heimap::assembly::script cscg [whole_sizes] } result
        lappend found $result
    }
    join $found \n
} -cleanup {
    set heimap::assembly::plans $kept
} -result {assembly of cscg: the floor plan's entry {ramp wide} is not an instance and the x of its origin
assembly of cscg: plates go over the later rows or beside them, not under}

test cscg-11 {an instance given an x inside the cell before it is refused} -setup {
    set kept $heimap::assembly::plans
    dict set heimap::assembly::plans cscg rows {{logic} {sampler init bias {ramp 40.0}} {comparator ppm}}
} -body {
    heimap::assembly::script cscg [whole_sizes]
} -cleanup {
    set heimap::assembly::plans $kept
} -returnCodes error -result {assembly of cscg: ramp cannot stand at x = 40.0, the cell before it ends at 49.890}

test cscg-12 {a plate over another cell's Metal4 is refused} -setup {
    set kept $heimap::assembly::plans
    dict set heimap::assembly::plans cscg rows {{logic} {sampler init {ramp 40.0} bias} {comparator ppm}}
} -body {
    heimap::assembly::script cscg [whole_sizes]
} -cleanup {
    set heimap::assembly::plans $kept
} -returnCodes error -match glob -result {assembly of cscg: * of ppm at (4*, *) lies under the plate of ramp}

test cscg-13 {the cell as planned measures less than the area row's 3000 um2} -body {
    heimap::assembly::script cscg [whole_sizes]
    lassign [heimap::assembly::extent] x1 y1 x2 y2
    expr {($x2 - $x1) * ($y2 - $y1) < 3000.0}
} -result 1

cleanupTests

namespace eval heimap::netlist {
    # Device lists by cell
    variable cells [dict create]
}

# CELL DEVICE LISTS

# A description holds the cell's ports and its devices, grouped under the
# label that heads each group in the netlist. A device's nodes are drain,
# gate, source and bulk, or a capacitor's top and bottom plate.
proc heimap::netlist::define {cell description} {
    variable cells
    dict set cells $cell $description
}

proc heimap::netlist::read_sizes {path} {
    if {![file isfile $path]} {
        heimap::fail "sizes [heimap::relative $path] not found; run heimap size"
    }
    set text [string trim [regsub -all -line {^#.*$} [heimap::read_file $path] {}]]
    if {[catch {dict size $text}]} {
        heimap::fail "sizes [heimap::relative $path] is not a Tcl dict"
    }
    return $text
}

proc heimap::netlist::instance {name nodes device} {
    set model [dict get $device model]
    set card "X[string toupper $name] [join $nodes] $model w=[dict get $device w]u l=[dict get $device l]u"
    if {$model ne "cap_cmim"} { append card " ng=[dict get $device nf]" }
    return $card
}

# DRAWN DEVICES

# The kit's generator draws outer source and drain strips z1 = 0.34 um wide
# and shares inner strips of z2 = 0.38 um between two fingers.
namespace eval heimap::netlist {
    variable outer_strip 0.34
    variable inner_strip 0.19
}

# A device as the layout draws and the extraction lists it: one instance per
# finger with the areas of its own strips, and pre_layout=0, which drops the
# overlap that the kit adds in schematics for wiring the extraction counts
# itself. The layout engine says which net takes the even strips.
proc heimap::netlist::drawn_instances {cell name nodes device} {
    variable outer_strip
    variable inner_strip
    set model [dict get $device model]
    if {$model eq "cap_cmim"} { return [list [instance $name $nodes $device]] }
    set sides [heimap::layout::strip_nets $cell $name]
    set gate [lindex $nodes 1]
    set body [lindex $nodes 3]
    set fingers [dict get $device nf]
    set width [expr {[dict get $device w] / $fingers}]
    set cards {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {$finger % 2} {
            set strips [list [expr {$finger + 1}] $finger]
        } else {
            set strips [list $finger [expr {$finger + 1}]]
        }
        set areas {}
        foreach strip $strips key {d s} {
            set across [expr {$strip == 0 || $strip == $fingers ? $outer_strip : $inner_strip}]
            set perimeter [expr {$across == $outer_strip ? 2 * ($width + $across) : $width + 2 * $across}]
            lappend areas [format "a%s=%.4gp p%s=%.4gu" $key [expr {$width * $across}] $key $perimeter]
        }
        set drain [dict get $sides even]
        set source [dict get $sides odd]
        lappend cards [format "X%s_%d %s %s %s %s %s w=%.4gu l=%su %s pre_layout=0" [string toupper $name] $finger \
            $drain $gate $source $body $model $width [dict get $device l] [join $areas]]
    }
    return $cards
}

proc heimap::netlist::nets {cell} {
    variable cells
    set spec [dict get $cells $cell]
    set found [dict get $spec ports]
    dict for {label group} [dict get $spec devices] {
        foreach {name nodes} $group {
            foreach node $nodes { if {$node ni $found} { lappend found $node } }
        }
    }
    return $found
}

# CELL INSTANCES

# A device list may hold instances of other cells. The sizes of such an entry
# name the cell as its model, and its nodes follow that cell's ports.
namespace eval heimap::netlist {
    variable device_models {sg13_lv_nmos sg13_lv_pmos cap_cmim}
}

proc heimap::netlist::is_instance {cell name device} {
    variable cells
    variable device_models
    set model [dict get $device model]
    if {[dict exists $cells $model]} { return 1 }
    if {$model in $device_models} { return 0 }
    heimap::fail "$name of $cell is of $model, which is neither a registered cell nor a device model"
}

proc heimap::netlist::cell_instance {cell name nodes model} {
    variable cells
    set ports [dict get $cells $model ports]
    if {[llength $nodes] != [llength $ports]} {
        heimap::fail "instance $name of $cell has [llength $nodes] nodes, but $model has [llength $ports] ports ([join $ports])"
    }
    return "X[string toupper $name] [join $nodes] $model"
}

# The cells below a cell, deepest first, each once
proc heimap::netlist::subcells {cell library {above {}}} {
    variable cells
    if {![dict exists $cells $cell]} { heimap::fail "unknown cell $cell" }
    if {$cell in $above} { heimap::fail "cell $cell holds itself through [join $above { and }]" }
    if {![dict exists $library $cell]} { heimap::fail "sizes hold no cell $cell" }
    set found {}
    set sizes [dict get $library $cell]
    dict for {label group} [dict get $cells $cell devices] {
        foreach {name nodes} $group {
            if {![dict exists $sizes $name]} { heimap::fail "sizes of $cell hold no device $name" }
            if {![is_instance $cell $name [dict get $sizes $name]]} continue
            set model [dict get $sizes $name model]
            foreach below [list {*}[subcells $model $library [list {*}$above $cell]] $model] {
                if {$below ni $found} { lappend found $below }
            }
        }
    }
    return $found
}

# WRITING

# A schematic by default. The drawn style lists the devices as drawn and adds
# the wiring capacitance given as cards.
proc heimap::netlist::subckt {cell sizes {style schematic} {wiring {}}} {
    variable cells
    if {![dict exists $cells $cell]} { heimap::fail "unknown cell $cell" }
    set spec [dict get $cells $cell]
    set lines [list ".subckt $cell [join [dict get $spec ports]]"]
    dict for {label group} [dict get $spec devices] {
        lappend lines "* $label"
        foreach {name nodes} $group {
            if {![dict exists $sizes $name]} {
                heimap::fail "sizes of $cell hold no device $name"
            }
            set device [dict get $sizes $name]
            if {[is_instance $cell $name $device]} {
                lappend lines [cell_instance $cell $name $nodes [dict get $device model]]
            } elseif {$style eq "drawn"} {
                lappend lines {*}[drawn_instances $cell $name $nodes $device]
            } else {
                lappend lines [instance $name $nodes $device]
            }
        }
    }
    if {[llength $wiring]} { lappend lines "* wiring" {*}$wiring }
    lappend lines ".ends $cell"
    return $lines
}

# A cell with instances takes its sub-cells' sizes from the library, the
# sizes of every cell, and its file holds their subcircuits ahead of its own.
proc heimap::netlist::write {cell sizes path source {style schematic} {wiring {}} {library {}}} {
    set lines [list "* generated by heimap netlist (lib/heimap/netlist.tcl) from $source"]
    dict set library $cell $sizes
    foreach below [subcells $cell $library] {
        lappend lines {*}[subckt $below [dict get $library $below] $style]
    }
    lappend lines {*}[subckt $cell $sizes $style $wiring]
    heimap::write_file $path [join $lines \n]\n
}

namespace eval heimap::layout {
    # Layout plans by cell
    variable plans [dict create]

    # ROUTING GRID
    variable grid         0.005
    variable wire         0.26
    variable pitch        0.5
    variable slot_edge    0.35
    variable active_edge  0.3
    variable least_finger 0.5
    # A wire's end past the centre of the last cut on it
    variable cut_reach    0.145

    # Offsets from a row's channel-side active edge, positive into the channel
    variable gate_bar     {0.115 0.375}
    variable gate_via     0.245
    variable strap        {-0.40 -0.14}
    variable strap_via    -0.27
    variable contact_end  0.07

    # Magic's MOS generator puts the cell origin 0.095 um from the active
    # centre, towards its single row of poly contacts.
    variable origin_shift 0.095

    # The PMOS generator draws pSD 0.3 um past the active towards the well
    # tap, so the taps keep 0.55 um from every active.
    variable tap_clearance 0.55

    variable order {nwell psd nsd m1 m2 m3 m4 m5 m6 psc nsc via1 via2 via3 via4 via5}

    # Magic names a generated cell by a 30-bit hash of its parameters, and two
    # of this cell's devices hashed alike, so that one cell held both drawings.
    # Each device is therefore drawn by the kit's generator into a cell named
    # after the device.
    variable prologue {
proc place {name generator x y parameters} {
    lassign [split [string map {:: :} $generator] :] library type
    set parameters [magic::gencell_defaults $type $library $parameters]
    set parameters [${library}::${type}_check $parameters]
    set definition ${type}_$name
    units internal
    cellname create $definition
    magic::pushstack $definition
    ${library}::${type}_draw $parameters
    property library $library
    property gencell $type
    property parameters $parameters
    magic::popstack
    units microns
    box $x $y $x $y
    getcell $definition child 0 0 parent $x $y
    identify $name
    select clear
}
}
}

# NUMBERS

proc heimap::layout::snap {value} {
    variable grid
    expr {round($value / $grid) * $grid}
}

proc heimap::layout::um {value} {
    format %.3f [snap $value]
}

proc heimap::layout::least {values} { tcl::mathfunc::min {*}$values }
proc heimap::layout::most {values} { tcl::mathfunc::max {*}$values }

# DRAWING STATE

proc heimap::layout::reset {} {
    variable shapes {}
    variable devices {}
    variable labels {}
    variable spots [dict create]
    variable rows [dict create]
    variable plate_device {}
}

# A y offset from a row's channel-side active edge, positive into the channel
proc heimap::layout::at {row offset} {
    variable rows
    lassign [dict get $rows $row] base sign
    expr {$base + $sign * $offset}
}

# A rectangle of one layer, kept with its net where the caller names one. A
# net's first rectangle of lowest rank is where its port label goes.
proc heimap::layout::rect {layer x1 y1 x2 y2 {net {}} {rank 1}} {
    variable shapes
    variable spots
    set box [list [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
                  [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]]
    lappend shapes [list $layer {*}$box $net]
    if {$net ne {} && [regexp {^m[1-6]$} $layer]} {
        if {![dict exists $spots $net] || [lindex [dict get $spots $net] 0] > $rank} {
            lassign $box left bottom right top
            dict set spots $net [list $rank $layer [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}]]
        }
    }
}

# One cut of via1 to via4, as Magic's contact square around it
proc heimap::layout::cut {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc heimap::layout::stack {x y from to} {
    set half 0.195
    for {set level $from} {$level < $to} {incr level} {
        if {$level > $from} {
            rect m$level [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        }
        cut via$level $x $y
    }
}

# A vertical wire from y1 to y2
proc heimap::layout::line {layer x y1 y2 {net {}}} {
    variable wire
    rect $layer [expr {$x - $wire / 2.0}] $y1 [expr {$x + $wire / 2.0}] $y2 $net 2
}

# DEVICES

proc heimap::layout::transistor {name device} {
    variable least_finger
    set model [dict get $device model]
    if {$model ni {sg13_lv_nmos sg13_lv_pmos}} {
        heimap::fail "layout of $name: model $model is not a core MOS"
    }
    set width [dict get $device w]
    set fingers [dict get $device nf]
    set length [dict get $device l]
    set finger [expr {round($width / $fingers / 0.01) * 0.01}]
    if {abs($finger * $fingers - $width) > 0.005 * $width} {
        heimap::fail "layout of $name: w $width um does not split into $fingers fingers on the 10 nm grid"
    }
    if {$finger < $least_finger - 1e-9} {
        heimap::fail "layout of $name: a finger of [format %.2f $finger] um is under the $least_finger um that the straps need"
    }
    set step [expr {$length + 0.38}]
    dict create name $name model $model kind [expr {$model eq "sg13_lv_nmos" ? "n" : "p"}] \
        fingers $fingers length $length finger $finger step $step \
        half [expr {$fingers * $step / 2.0 + 0.15}]
}

proc heimap::layout::contact_columns {device centre} {
    set step [dict get $device step]
    set fingers [dict get $device fingers]
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend columns [expr {$centre + ($k - $fingers / 2.0) * $step}]
    }
    return $columns
}

proc heimap::layout::gates {device centre} {
    set step [dict get $device step]
    set fingers [dict get $device fingers]
    set gates {}
    for {set k 0} {$k < $fingers} {incr k} {
        lappend gates [expr {$centre + ($k - ($fingers - 1) / 2.0) * $step}]
    }
    return $gates
}

# The generator puts drains on the even contact columns, counted from the
# left, and sources on the odd ones. Since the device is symmetric, the odd
# side is given the bulk's supply, else the plate net that the column carries
# up, else the netlist's source. A MOS capacitor has both sides on its bulk.
proc heimap::layout::sides {nodes riser} {
    lassign $nodes drain gate source bulk
    if {$drain eq $bulk || ($drain eq $riser && $source ne $bulk)} {
        set odd $drain
        set even $source
    } else {
        set odd $source
        set even $drain
    }
    dict create gate $gate even $even odd $odd rail [expr {$odd eq $bulk}] capacitor [expr {$even eq $bulk && $odd eq $bulk}]
}

# The nets on a device's even and odd strips, as the cell's plan draws them
proc heimap::layout::strip_nets {cell name} {
    variable plans
    if {![drawable $cell]} { heimap::fail "cell $cell has no layout" }
    set nodes [netlist_nodes $cell]
    if {![dict exists $nodes $name]} { heimap::fail "cell $cell has no device $name" }
    set riser ""
    if {[dict exists $plans $cell plate]} {
        set plate [dict get $plans $cell plate]
        lassign [dict get $nodes [dict get $plate device]] top_net bottom_net
        dict for {column devices} [dict get $plans $cell columns] {
            if {$name ni $devices} continue
            if {[dict exists $plate top] && [dict get $plate top] eq $column} { set riser $top_net }
            if {[dict get $plate bottom] eq $column} { set riser $bottom_net }
        }
    }
    sides [dict get $nodes $name] $riser
}

# CELL PLAN

# Columns run from left to right. Each holds an NMOS below the routing
# channel, a PMOS above it, or both. The plate, where a cell has one, lies
# above the PMOS row and is reached by the odd-side lines of the columns
# named. A top plate that no column reaches gets a TopMetal1 tab of its own
# to carry its label.
proc heimap::layout::plan {cell description} {
    variable plans
    dict set plans $cell $description
}

proc heimap::layout::drawable {cell} {
    variable plans
    dict exists $plans $cell
}

proc heimap::layout::netlist_nodes {cell} {
    set nodes [dict create]
    dict for {label group} [dict get $heimap::netlist::cells $cell devices] {
        foreach {name terminals} $group { dict set nodes $name $terminals }
    }
    return $nodes
}

# Each column's devices and its slots: the x places of its vertical wires,
# each a role and a net
proc heimap::layout::columns {cell sizes nodes risers} {
    variable plans
    variable pitch
    variable slot_edge
    variable active_edge
    # A port counts as used twice, so that it always has a slot to be
    # reached from the cell above.
    set uses [dict create]
    dict for {name terminals} $nodes {
        foreach net [lrange $terminals 0 2] { dict incr uses $net }
    }
    foreach port [dict get $heimap::netlist::cells $cell ports] {
        if {[dict exists $uses $port]} { dict incr uses $port }
    }
    set columns {}
    dict for {column names} [dict get $plans $cell columns] {
        set riser [expr {[dict exists $risers $column] ? [dict get $risers $column] : ""}]
        set entry [dict create name $column riser $riser]
        foreach name $names {
            set device [transistor $name [dict get $sizes $name]]
            dict set entry [dict get $device kind] [dict merge $device [sides [dict get $nodes $name] $riser]]
        }
        if {![dict exists $entry n] && ![dict exists $entry p]} { heimap::fail "column $column of $cell has no device" }
        set slots {}
        if {[dict exists $entry n] && [dict exists $entry p]} {
            set n [dict get $entry n]
            set p [dict get $entry p]
            if {[dict get $n capacitor] || [dict get $p capacitor]} {
                heimap::fail "column $column of $cell: a MOS capacitor takes a column of its own"
            }
            if {[dict get $n even] ne [dict get $p even]} {
                heimap::fail "column $column of $cell: its NMOS and PMOS share no net on the even side"
            }
            set odd [lsort -unique [lmap device [list $n $p] {
                expr {[dict get $device rail] ? [continue] : [dict get $device odd]}
            }]]
            if {[llength $odd] > 1} {
                heimap::fail "column $column of $cell: its NMOS and PMOS share no net on the odd side"
            }
            lappend slots [list even [dict get $n even]]
            if {[dict get $n gate] eq [dict get $p gate]} {
                lappend slots [list gate [dict get $n gate]]
            } else {
                lappend slots [list gate_n [dict get $n gate]] [list gate_p [dict get $p gate]]
            }
            if {[llength $odd]} { lappend slots [list odd $odd] }
        } else {
            set kind [expr {[dict exists $entry n] ? "n" : "p"}]
            set only [dict get $entry $kind]
            if {[dict get $only capacitor]} {
                if {[dict get $uses [dict get $only gate]] > 1} { lappend slots [list gate_$kind [dict get $only gate]] }
            } else {
                if {[dict get $uses [dict get $only even]] > 1} { lappend slots [list even [dict get $only even]] }
                if {[dict get $uses [dict get $only gate]] > 1} { lappend slots [list gate_$kind [dict get $only gate]] }
                if {![dict get $only rail] && ([dict get $uses [dict get $only odd]] > 1 || $riser ne "")} {
                    lappend slots [list odd [dict get $only odd]]
                }
            }
        }
        if {$riser ne "" && [list odd $riser] ni $slots} {
            heimap::fail "column $column of $cell does not carry $riser on its odd side"
        }
        set widest 0.0
        foreach kind {n p} {
            if {[dict exists $entry $kind]} { set widest [expr {max($widest, 2.0 * [dict get $entry $kind half])}] }
        }
        dict set entry slots $slots
        dict set entry width [snap [expr {max($widest + 2.0 * $active_edge, 2.0 * $slot_edge + max(0, [llength $slots] - 1) * $pitch)}]]
        lappend columns $entry
    }
    return $columns
}

proc heimap::layout::place_columns {columns left} {
    variable pitch
    set placed {}
    foreach entry $columns {
        set centre [snap [expr {$left + [dict get $entry width] / 2.0}]]
        set count [llength [dict get $entry slots]]
        set positions {}
        for {set k 0} {$k < $count} {incr k} {
            lappend positions [snap [expr {$centre + ($k - ($count - 1) / 2.0) * $pitch}]]
        }
        dict set entry centre $centre
        dict set entry positions $positions
        dict set entry at [dict create]
        foreach slot [dict get $entry slots] position $positions {
            dict set entry at [lindex $slot 0] $position
        }
        set left [expr {$left + [dict get $entry width]}]
        lappend placed $entry
    }
    return $placed
}

# A net reached from more than one slot gets a Metal3 track in the channel.
# Tracks are packed from the left edge, so nets that do not overlap share one.
proc heimap::layout::tracks {columns} {
    set pins [dict create]
    foreach entry $columns {
        foreach slot [dict get $entry slots] position [dict get $entry positions] {
            dict lappend pins [lindex $slot 1] $position
        }
    }
    set spans {}
    dict for {net xs} $pins {
        if {[llength $xs] > 1} { lappend spans [list $net [expr {[least $xs] - 0.15}] [expr {[most $xs] + 0.15}]] }
    }
    set ends {}
    set tracks [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.3 > $left} { incr index }
        if {$index == [llength $ends]} { lappend ends $right } else { lset ends $index $right }
        dict set tracks $net [list $index $left $right]
    }
    return $tracks
}

# Each device's odd bar sits clear of its even strap, and each row's rail
# clear of its bars and actives.
proc heimap::layout::bars {columns} {
    variable strap
    variable tap_clearance
    set rails [dict create n 0.0 p 0.0]
    set placed {}
    foreach entry $columns {
        foreach kind {n p} {
            if {![dict exists $entry $kind]} continue
            set finger [dict get $entry $kind finger]
            set bar [expr {min(-$finger - 0.11, [lindex $strap 0] - 0.305)}]
            dict set entry $kind bar $bar
            set near [expr {-$finger - $tap_clearance}]
            if {![dict get $entry $kind rail]} { set near [expr {min($near, $bar - 0.26 - 0.25)}] }
            dict set rails $kind [snap [expr {min([dict get $rails $kind], $near)}]]
        }
        lappend placed $entry
    }
    list $placed $rails
}

# DRAWING

proc heimap::layout::draw_device {entry kind rail} {
    variable devices
    variable wire
    variable gate_bar
    variable gate_via
    variable strap
    variable strap_via
    variable contact_end
    variable origin_shift
    set device [dict get $entry $kind]
    set centre [dict get $entry centre]
    set slot_x [dict get $entry at]
    set finger [dict get $device finger]
    set half [expr {$wire / 2.0}]
    lappend devices [list [dict get $device name] [dict get $device model] $finger [dict get $device length] \
                         [dict get $device fingers] $kind $centre [at $kind [expr {-$finger / 2.0 + $origin_shift}]]]

    set even_columns {}
    set odd_columns {}
    set index 0
    foreach column [contact_columns $device $centre] {
        if {[incr index] % 2 && ![dict get $device capacitor]} { lappend even_columns $column } else { lappend odd_columns $column }
    }

    # gate bar
    set fingers_x [gates $device $centre]
    set left [expr {[lindex $fingers_x 0] - 0.2}]
    set right [expr {[lindex $fingers_x end] + 0.2}]
    set role [expr {[dict exists $slot_x gate] ? "gate" : "gate_$kind"}]
    if {[dict exists $slot_x $role]} {
        set x [dict get $slot_x $role]
        set left [expr {min($left, $x - 0.15)}]
        set right [expr {max($right, $x + 0.15)}]
        cut via1 $x [at $kind $gate_via]
    }
    rect m1 $left [at $kind [lindex $gate_bar 0]] $right [at $kind [lindex $gate_bar 1]] [dict get $device gate] 2

    # even strap on Metal2
    if {[llength $even_columns]} {
        set left [expr {[lindex $even_columns 0] - 0.15}]
        set right [expr {[lindex $even_columns end] + 0.15}]
        if {[dict exists $slot_x even]} {
            set left [expr {min($left, [dict get $slot_x even] - $half)}]
            set right [expr {max($right, [dict get $slot_x even] + $half)}]
        }
        rect m2 $left [at $kind [lindex $strap 0]] $right [at $kind [lindex $strap 1]] [dict get $device even] 3
        foreach column $even_columns { cut via1 $column [at $kind $strap_via] }
    }

    # odd side to the rail
    set far [expr {-$finger + $contact_end + 0.03}]
    if {[dict get $device rail]} {
        foreach column $odd_columns {
            rect m1 [expr {$column - $half}] [at $kind [expr {$rail - 0.1}]] [expr {$column + $half}] [at $kind $far]
        }
        return
    }

    # odd bar on Metal1
    set bar [dict get $device bar]
    set x [dict get $slot_x odd]
    set left [expr {min([lindex $odd_columns 0] - $half, $x - 0.15)}]
    set right [expr {max([lindex $odd_columns end] + $half, $x + 0.15)}]
    rect m1 $left [at $kind $bar] $right [at $kind [expr {$bar - 0.26}]] [dict get $device odd] 2
    foreach column $odd_columns {
        rect m1 [expr {$column - $half}] [at $kind [expr {$bar - 0.1}]] [expr {$column + $half}] [at $kind $far]
    }
    stack $x [at $kind [expr {$bar - 0.13}]] 1 4
}

# Metal2 lines for even sides and gates, Metal4 lines for odd sides, and the
# tracks. Returns the top end of each plate net's line.
#
# A port with no track has only its own line, and the tracks above it leave
# no room for a stack onto it. Where the column holds one device, that line
# therefore runs on across the channel into the empty row opposite.
proc heimap::layout::draw_channel {columns tracks {ports {}}} {
    variable pitch
    variable gate_via
    variable strap
    variable cut_reach
    set track_y [dict create]
    dict for {net track} $tracks {
        dict set track_y $net [snap [at n [expr {$gate_via + [lindex $track 0] * $pitch}]]]
    }
    set risen [dict create]
    foreach entry $columns {
        foreach slot [dict get $entry slots] x [dict get $entry positions] {
            lassign $slot role net
            set ys {}
            set layer m2
            foreach kind {n p} {
                if {![dict exists $entry $kind]} continue
                switch -- $role {
                    even {
                        lappend ys {*}[lmap offset $strap { at $kind $offset }]
                    }
                    odd {
                        set layer m4
                        if {[dict get $entry $kind rail]} continue
                        set middle [at $kind [expr {[dict get $entry $kind bar] - 0.13}]]
                        lappend ys [expr {$middle - $cut_reach}] [expr {$middle + $cut_reach}]
                    }
                    default {
                        if {$role in [list gate gate_$kind]} {
                            lappend ys [at $kind [expr {$gate_via - $cut_reach}]] [at $kind [expr {$gate_via + $cut_reach}]]
                        }
                    }
                }
            }
            if {$role eq "odd" && [dict get $entry riser] eq $net} {
                dict set risen $net [list $x [most $ys]]
            }
            if {[dict exists $track_y $net]} {
                set y [dict get $track_y $net]
                lappend ys [expr {$y - $cut_reach}] [expr {$y + $cut_reach}]
                cut [expr {$layer eq "m2" ? "via2" : "via3"}] $x $y
            } elseif {$net in $ports && [dict exists $entry n] != [dict exists $entry p]} {
                lappend ys [at [expr {[dict exists $entry n] ? "p" : "n"}] -1.1]
            }

            # A lone stub is lengthened to Metal2's least area.
            set low [least $ys]
            set high [most $ys]
            if {$high - $low < 0.6} {
                if {$role eq "gate_p"} { set low [expr {$high - 0.6}] } else { set high [expr {$low + 0.6}] }
            }
            line $layer $x $low $high $net
        }
    }
    dict for {net track} $tracks {
        lassign $track index left right
        set y [dict get $track_y $net]
        rect m3 $left [expr {$y - 0.13}] $right [expr {$y + 0.13}] $net 0
    }
    return $risen
}

# Rails on Metal1 over a row of substrate or well ties. Returns the well's top.
proc heimap::layout::draw_supplies {rails width well_bottom} {
    set near [dict get $rails n]
    rect m1 0 [at n $near] $width [at n [expr {$near - 0.28}]] VSS 0
    rect psd 0.3 [at n [expr {$near + 0.01}]] [expr {$width - 0.3}] [at n [expr {$near - 0.29}]]
    rect psc 0.4 [at n [expr {$near - 0.06}]] [expr {$width - 0.4}] [at n [expr {$near - 0.22}]]

    set near [dict get $rails p]
    rect m1 0 [at p $near] $width [at p [expr {$near - 0.28}]] VDD 0
    rect nsd 0.3 [at p [expr {$near + 0.01}]] [expr {$width - 0.3}] [at p [expr {$near - 0.29}]]
    rect nsc 0.4 [at p [expr {$near - 0.06}]] [expr {$width - 0.4}] [at p [expr {$near - 0.22}]]
    set well_top [at p [expr {$near - 0.59}]]
    rect nwell 0 $well_bottom $width $well_top
    return $well_top
}

# The top plate is reached from its line through Via4 and TopVia1 beside the
# plate, and the bottom plate through Via4 under the plate's Metal5 margin.
# A top plate with no line gets a TopMetal1 tab where the landing would be.
proc heimap::layout::draw_plate {cell plate sizes nodes risen width floor} {
    variable wire
    variable cut_reach
    variable plate_device
    set name [dict get $plate device]
    lassign [dict get $nodes $name] top_net bottom_net
    set plate_w [dict get $sizes $name w]
    set plate_l [dict get $sizes $name l]
    lassign [dict get $risen $bottom_net] bottom_x bottom_end

    set via_y [snap [expr {$floor + 0.3}]]
    set top_via_y [expr {$via_y + 0.5}]
    set plate_bottom [snap [expr {$top_via_y + 0.36 + 0.6}]]
    set plate_y [snap [expr {$plate_bottom + $plate_l / 2.0 + 0.6}]]
    set plate_edge [expr {$plate_y - $plate_l / 2.0 + 1.2}]

    # The plate sits over the cell's middle unless its lines need it moved.
    set bottom_reach [expr {$plate_w / 2.0 + 0.6 - 0.15}]
    set low [expr {$bottom_x - $bottom_reach}]
    set high [expr {$bottom_x + $bottom_reach}]
    if {[dict exists $plate top]} {
        lassign [dict get $risen $top_net] top_x top_end
        set top_reach [expr {$plate_w / 2.0 - 0.2 - 0.82}]
        set low [expr {max($top_x - $top_reach, $low)}]
        set high [expr {min($top_x + $top_reach, $high)}]
        if {$low > $high} {
            heimap::fail "layout of $cell: the $top_net line at x = [um $top_x] and the $bottom_net line at x = [um $bottom_x] do not both reach $name"
        }
    }
    set plate_x [snap [expr {min(max($width / 2.0, $low), $high)}]]
    set plate_device [list $name $plate_w $plate_l $plate_x $plate_y]

    # top plate landing or tab
    if {[dict exists $plate top]} {
        line m4 $top_x $top_end [expr {$via_y + $cut_reach}] $top_net
        cut via4 $top_x $via_y
        rect m5 [expr {$top_x - 0.36}] [expr {$via_y - $cut_reach}] [expr {$top_x + 0.36}] [expr {$top_via_y + 0.36}]
        rect via5 [expr {$top_x - 0.31}] [expr {$top_via_y - 0.31}] [expr {$top_x + 0.31}] [expr {$top_via_y + 0.31}]
        plate_wire $top_x $top_via_y $plate_edge
    } else {
        rect m6 [expr {$plate_x - 0.82}] [expr {$top_via_y - 0.82}] [expr {$plate_x + 0.82}] $plate_edge $top_net 0
    }

    # bottom plate landing
    set bottom_via [expr {$plate_bottom + 0.3}]
    line m4 $bottom_x $bottom_end [expr {$bottom_via + $cut_reach}] $bottom_net
    cut via4 $bottom_x $bottom_via
}

# TopMetal1 from the top plate's landing to the plate
proc heimap::layout::plate_wire {x via_y plate_edge} {
    rect m6 [expr {$x - 0.82}] [expr {$via_y - 0.82}] [expr {$x + 0.82}] $plate_edge
}

# SCRIPT

proc heimap::layout::script {cell sizes} {
    variable plans
    variable pitch
    variable gate_via
    variable rows
    variable spots
    if {![drawable $cell]} { heimap::fail "cell $cell has no layout" }
    reset
    set nodes [netlist_nodes $cell]
    foreach name [dict keys $nodes] {
        if {![dict exists $sizes $name]} { heimap::fail "sizes of $cell hold no device $name" }
    }

    # PLATE NETS
    set plate {}
    set risers [dict create]
    set plate_width 0.0
    if {[dict exists $plans $cell plate]} {
        set plate [dict get $plans $cell plate]
        set name [dict get $plate device]
        lassign [dict get $nodes $name] top_net bottom_net
        if {[dict exists $plate top]} {
            dict set risers [dict get $plate top] $top_net
        } else {
            dict for {other terminals} $nodes {
                if {$other ne $name && $top_net in $terminals} {
                    heimap::fail "layout of $cell: the top plate of $name is on $top_net, which $other also takes, but no column carries it up"
                }
            }
        }
        dict set risers [dict get $plate bottom] $bottom_net
        set plate_width [expr {[dict get $sizes $name w] + 1.2}]
    }

    # FLOOR PLAN
    set columns [columns $cell $sizes $nodes $risers]
    set row_width 0.0
    foreach entry $columns { set row_width [expr {$row_width + [dict get $entry width]}] }
    set width [snap [expr {max($row_width, $plate_width)}]]
    set columns [place_columns $columns [snap [expr {($width - $row_width) / 2.0}]]]
    set tracks [tracks $columns]

    # The NMOS actives end at bottom_row and the PMOS actives start at
    # top_row. The pSD around the substrate tie ends at y = 0.
    lassign [bars $columns] columns rails
    set count [llength [lsort -unique [lmap track [dict values $tracks] { lindex $track 0 }]]]
    set bottom_row [snap [expr {0.32 - [dict get $rails n]}]]
    set top_row [snap [expr {$bottom_row + max(2.0 * $gate_via + ($count - 1) * $pitch, 1.2)}]]
    set rows [dict create n [list $bottom_row 1] p [list $top_row -1]]

    # DRAWING
    foreach entry $columns {
        foreach kind {n p} {
            if {[dict exists $entry $kind]} { draw_device $entry $kind [dict get $rails $kind] }
        }
    }
    set risen [draw_channel $columns $tracks [dict get $heimap::netlist::cells $cell ports]]
    set well_top [draw_supplies $rails $width [expr {($bottom_row + $top_row) / 2.0}]]
    set floor [expr {max($well_top, [at p [expr {[dict get $rails p] - 0.28}]])}]
    if {[llength $plate]} { draw_plate $cell $plate $sizes $nodes $risen $width $floor }

    # PORT LABELS
    foreach port [dict get $heimap::netlist::cells $cell ports] {
        if {![dict exists $spots $port]} { heimap::fail "layout of $cell: port $port has no metal to carry its label" }
        lassign [dict get $spots $port] rank layer x y
        label $port $layer $x $y
    }

    render $cell
}

proc heimap::layout::label {text layer x y} {
    variable labels
    lappend labels [list $text $layer [snap $x] [snap $y]]
}

# Metals are painted before the cuts, so that no later paint overwrites a contact.
proc heimap::layout::render {cell} {
    variable prologue
    variable shapes
    variable devices
    variable labels
    variable order
    variable plate_device
    set lines [list "# generated by heimap layout (lib/heimap/layout.tcl)" [string trim $prologue] "" \
                   "if \{\[catch \{" "drc off" "load $cell -silent"]

    # DEVICES
    foreach device $devices {
        lassign $device name model finger length fingers kind x y
        set contacts [expr {$kind eq "n" ? "topc 1 botc 0" : "topc 0 botc 1"}]
        lappend lines "place $name sg13g2::$model [um $x] [um $y] {w [format %.2f $finger] l [format %.2f $length] nf $fingers guard 0 $contacts viasrc 0 viadrn 0 viagate 0 conn_gates 0 doports 0}"
    }
    if {[llength $plate_device]} {
        lassign $plate_device name w l x y
        lappend lines "place $name sg13g2::cap_cmim [um $x] [um $y] {w [format %.3f $w] l [format %.3f $l] doports 0}"
    }

    # SHAPES
    foreach shape $shapes {
        if {[lindex $shape 0] ni $order} { heimap::fail "layout of $cell: no paint order for layer [lindex $shape 0]" }
    }
    lappend lines {*}[closing_lines $cell $shapes $labels $order]
    return [join $lines \n]\n
}

# Shapes in paint order, the labels and the GDS output that end a script
proc heimap::layout::closing_lines {cell shapes labels order} {
    set lines {}
    foreach layer $order {
        foreach shape $shapes {
            lassign $shape kind x1 y1 x2 y2
            if {$kind eq $layer} { lappend lines "box [um $x1] [um $y1] [um $x2] [um $y2]" "paint $layer" }
        }
    }
    foreach item $labels {
        lassign $item text layer x y
        lappend lines "box [um $x] [um $y] [um $x] [um $y]" "label $text c $layer"
    }
    # The braces close the catch that the script opened, so they are escaped
    # here, where they would otherwise unbalance this body.
    lappend lines "select top cell" "gds write [file join .. gds $cell.gds]" \
        "\} message\]\} \{" "    puts stderr \"heimap layout error: \$message\"" "\}" "quit -noprompt"
}

# COMMAND

# Magic reads the script from the layout folder and writes ../gds.
proc heimap::layout::run_magic {cell folder script_text into} {
    set rc [file join [heimap::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $folder $cell.tcl]
    set gds [file join $into gds $cell.gds]
    set log [file join $folder $cell.log]
    heimap::write_file $script $script_text
    file delete -force $gds

    set here [pwd]
    cd $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file tail $script] < /dev/null >& $log} message]
    cd $here

    set text [heimap::read_file $log]
    if {[regexp -line {^heimap layout error: (.*)$} $text -> line]} {
        heimap::fail "Magic failed on [heimap::relative $script]: $line"
    }
    if {$status} {
        heimap::fail "Magic failed on [heimap::relative $script]: [lindex [split [string trim $message] \n] 0]"
    }
    if {[regexp -line {^.*(Error|error:|couldn't|not found|Unknown).*$} $text line]} {
        heimap::fail "Magic complained on [heimap::relative $script]: [string trim $line]; see [heimap::relative $log]"
    }
    if {![file exists $gds] || [file size $gds] == 0} {
        heimap::fail "Magic left no [heimap::relative $gds]; see [heimap::relative $log]"
    }
    heimap::say "wrote [heimap::relative $gds]"
}

# The leaf cells are drawn first, since an assembly reads their GDS.
proc heimap::command_layout {arguments} {
    lassign [options $arguments [list into [file join $heimap::root build] sizes [file join $heimap::output sizes.tcl]]] options rest
    if {[llength $rest]} { fail "layout takes no arguments but options" }
    set sizes [netlist::read_sizes [dict get $options sizes]]
    set into [file normalize [dict get $options into]]
    set folder [file join $into layout]
    file mkdir $folder [file join $into gds]
    set drawn 0
    dict for {cell devices} $sizes {
        if {![layout::drawable $cell]} continue
        layout::run_magic $cell $folder [layout::script $cell $devices] $into
        incr drawn
    }
    dict for {cell devices} $sizes {
        if {![assembly::drawable $cell]} continue
        layout::run_magic $cell $folder [assembly::script $cell $sizes] $into
        say [assembly::summary $cell]
        incr drawn
    }
    if {!$drawn} { fail "no cell in [relative [dict get $options sizes]] has a layout" }
}

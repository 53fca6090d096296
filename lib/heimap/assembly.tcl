namespace eval heimap::assembly {
    # Assembly plans by cell
    variable plans [dict create]
    variable plan_now [dict create]

    # FLOOR PLAN
    variable gap         1.0
    variable channel     1.5
    variable spine       0.6
    # The VDD rail of a row runs this far under the row's baseline, and the
    # lowest row's rail lies on the die's lower edge.
    variable supply_drop 0.75
    variable margins     {left 2.0 right 1.2 bottom 0.895 top 0.0}

    # ROUTING
    # Metal4 runs up and down and Metal5 across, both on the leaf engine's
    # pitch. A grid node is closed to a net when foreign metal comes nearer
    # than half a wire, the 0.21 um space of Metal2 to Metal5 and a snap step.
    variable space       0.21
    variable clearance   0.36
    variable pad         0.195
    variable rail        0.28
    variable costs       {along 2 across 5 via 6}
    variable attempts    6
    variable bin         2.0

    # A MIM's bottom plate is wider than 10 um, so Metal5 keeps the wide-metal
    # space of 0.6 um from it. Nothing of the top level is drawn over a plate.
    variable plate_space 0.6

    # The leaf engine's TopMetal1 tab carries a top plate's label. Its TopVia1
    # goes 0.82 um over the tab's lower edge, the place of the sampler's own
    # landing, which keeps the kit's space from the MIM.
    variable tab_via     0.82
    variable tab_pad     0.36
    variable tab_cut     0.31

    variable order {m1 m2 m3 m4 m5 via1 via2 via3 via4 via5}
}

# PLANS

# Rows run from the bottom up, and each lists its instances from the left.
# The ports of each side reach the die's edge on Metal5. The nets named first
# are routed before the others, in that order.
proc heimap::assembly::plan {cell description} {
    variable plans
    dict set plans $cell $description
}

proc heimap::assembly::drawable {cell} {
    variable plans
    dict exists $plans $cell
}

# The cell of each instance, from the sizes of the whole cell
proc heimap::assembly::instances {cell sizes} {
    set found [dict create]
    set whole [dict get $sizes $cell]
    dict for {label group} [dict get $heimap::netlist::cells $cell devices] {
        foreach {name nodes} $group {
            if {![dict exists $whole $name]} { heimap::fail "sizes of $cell hold no instance $name" }
            set model [dict get $whole $name model]
            if {![heimap::netlist::is_instance $cell $name [dict get $whole $name]]} {
                heimap::fail "assembly of $cell: $name is a device, and only cell instances can be assembled"
            }
            if {![heimap::layout::drawable $model]} { heimap::fail "assembly of $cell: $model has no layout" }
            heimap::netlist::cell_instance $cell $name $nodes $model
            dict set found $name [dict create cell $model nodes $nodes]
        }
    }
    return $found
}

# Each net of the cell with its pins, as instance and port
proc heimap::assembly::nets {cell sizes} {
    set nets [dict create]
    dict for {name instance} [instances $cell $sizes] {
        foreach node [dict get $instance nodes] port [dict get $heimap::netlist::cells [dict get $instance cell] ports] {
            dict lappend nets $node [list $name $port]
        }
    }
    return $nets
}

# GEOMETRY

proc heimap::assembly::snap {value} { heimap::layout::snap $value }
proc heimap::assembly::um {value} { heimap::layout::um $value }

proc heimap::assembly::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max(0.0, $by1 - $ay2, $ay1 - $by2)}]
    expr {hypot($dx, $dy)}
}

proc heimap::assembly::intersects {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    expr {min($ax2, $bx2) > max($ax1, $bx1) + 1e-6 && min($ay2, $by2) > max($ay1, $by1) + 1e-6}
}

proc heimap::assembly::around {x y half} {
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc heimap::assembly::merge_box {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax1, $bx1)}] [expr {min($ay1, $by1)}] [expr {max($ax2, $bx2)}] [expr {max($ay2, $by2)}]
}

proc heimap::assembly::moved {box x y} {
    lassign $box x1 y1 x2 y2
    list [expr {$x1 + $x}] [expr {$y1 + $y}] [expr {$x2 + $x}] [expr {$y2 + $y}]
}

# LEAF CELLS

# A leaf as the leaf engine draws it: its shapes with their nets, its plate,
# its rails and its outline. The outline takes in the plate's bottom Metal5
# and the generators' implants, which Magic draws 0.1 um under the origin.
proc heimap::assembly::leaf {cell sizes} {
    heimap::layout::script $cell [dict get $sizes $cell]
    set shapes $heimap::layout::shapes
    set outline {}
    foreach shape $shapes {
        set box [lrange $shape 1 4]
        set outline [expr {[llength $outline] ? [merge_box $outline $box] : $box}]
    }
    set plate {}
    if {[llength $heimap::layout::plate_device]} {
        lassign $heimap::layout::plate_device name w l x y
        set plate [list [expr {$x - $w / 2.0 - 0.6}] [expr {$y - $l / 2.0 - 0.6}] [expr {$x + $w / 2.0 + 0.6}] [expr {$y + $l / 2.0 + 0.6}]]
        set outline [merge_box $outline $plate]
    }
    lassign $outline x1 y1 x2 y2
    set body [list [expr {min($x1, 0.0)}] [expr {min($y1, -0.1)}] $x2 $y2]
    if {[llength $plate]} {
        set body {}
        foreach shape $shapes {
            set box [lrange $shape 1 4]
            set body [expr {[llength $body] ? [merge_box $body $box] : $box}]
        }
        lassign $body bx1 by1 bx2 by2
        set body [list [expr {min($bx1, 0.0)}] [expr {min($by1, -0.1)}] $bx2 $by2]
    }
    set outline [list [expr {min($x1, 0.0)}] [expr {min($y1, -0.1)}] $x2 $y2]
    set rails [dict create]
    foreach supply {VSS VDD} {
        set widest {}
        foreach shape $shapes {
            lassign $shape layer sx1 sy1 sx2 sy2 net
            if {$layer eq "m1" && $net eq $supply && ($widest eq {} || $sx2 - $sx1 > [lindex $widest 2] - [lindex $widest 0])} {
                set widest [list $sx1 $sy1 $sx2 $sy2]
            }
        }
        if {$widest eq {}} { heimap::fail "layout of $cell has no $supply rail" }
        dict set rails $supply $widest
    }
    dict create shapes $shapes plate $plate outline $outline body $body rails $rails
}

# FLOOR PLAN

# Each row stands on one baseline, where the substrate-tie rails of its cells
# line up, and the rows are a channel apart. An instance may be given the x
# of its origin. Where the plan puts the plates over the later rows, a row is
# as tall as its cells without their plates.
proc heimap::assembly::place {cell leaves instances} {
    variable plans
    variable gap
    variable channel
    variable margins
    set plan [dict get $plans $cell]
    set rows [dict get $plan rows]
    set over [expr {[dict exists $plan plates] && [dict get $plan plates] eq "over"}]
    if {[dict exists $plan plates] && !$over} { heimap::fail "assembly of $cell: plates go over the later rows or beside them, not [dict get $plan plates]" }
    set named {}
    foreach row $rows {
        foreach item $row {
            set name [lindex $item 0]
            if {[llength $item] > 2 || ([llength $item] == 2 && ![string is double -strict [lindex $item 1]])} {
                heimap::fail "assembly of $cell: the floor plan's entry {$item} is not an instance and the x of its origin"
            }
            if {![dict exists $instances $name]} { heimap::fail "assembly of $cell: the floor plan places $name, which $cell does not hold" }
            if {$name in $named} { heimap::fail "assembly of $cell: the floor plan places $name twice" }
            lappend named $name
        }
    }
    foreach name [dict keys $instances] {
        if {$name ni $named} { heimap::fail "assembly of $cell: the floor plan does not place $name" }
    }
    set placed [dict create]
    set baseline [dict get $margins bottom]
    set right 0.0
    set top 0.0
    foreach row $rows {
        set x [dict get $margins left]
        set height 0.0
        foreach item $row {
            set name [lindex $item 0]
            lassign [dict get $leaves $name outline] x1 y1 x2 y2
            set origin [snap [expr {$x - $x1}]]
            if {[llength $item] == 2} {
                if {[lindex $item 1] < $origin - 1e-6} { heimap::fail "assembly of $cell: $name cannot stand at x = [lindex $item 1], the cell before it ends at [um [expr {$x - $gap}]]" }
                set origin [snap [lindex $item 1]]
            }
            dict set placed $name [list $origin $baseline]
            set x [expr {$origin + $x2 + $gap}]
            set tall [lindex [dict get $leaves $name [expr {$over ? "body" : "outline"}]] 3]
            set height [expr {max($height, $tall)}]
            set top [expr {max($top, $baseline + $y2)}]
        }
        set right [expr {max($right, $x - $gap)}]
        set top [expr {max($top, $baseline + $height)}]
        set baseline [snap [expr {$baseline + $height + $channel}]]
    }
    list $placed [list 0.0 0.0 [expr {$right + [dict get $margins right]}] [expr {$top + [dict get $margins top]}]]
}

# Cells may stand under a plate, but no two cells overlap, and no metal of
# another cell above Metal3 comes within the wide-metal space of the plate's
# shield.
proc heimap::assembly::overlaps {cell leaves placed} {
    variable plate_space
    set names [dict keys $placed]
    foreach a $names {
        lassign [dict get $placed $a] ax ay
        set body [moved [dict get $leaves $a body] $ax $ay]
        foreach b $names {
            if {$b eq $a} continue
            lassign [dict get $placed $b] bx by
            if {[string compare $a $b] < 0 && [intersects $body [moved [dict get $leaves $b body] $bx $by]]} {
                heimap::fail "assembly of $cell: $a and $b overlap"
            }
            set plate [dict get $leaves $b plate]
            if {![llength $plate]} continue
            lassign [moved $plate $bx $by] px1 py1 px2 py2
            set keep [list [expr {$px1 - $plate_space}] [expr {$py1 - $plate_space}] [expr {$px2 + $plate_space}] [expr {$py2 + $plate_space}]]
            foreach shape [dict get $leaves $a shapes] {
                if {[lindex $shape 0] ni {m4 m5 m6 via3 via4 via5}} continue
                set box [moved [lrange $shape 1 4] $ax $ay]
                if {[intersects $box $keep]} {
                    lassign $box x1 y1
                    heimap::fail "assembly of $cell: [lindex $shape 0] of $a at ([um $x1], [um $y1]) lies under the plate of $b"
                }
            }
        }
    }
}

# ROUTING GRID

# Grid nodes lie a wire's end inside the die, so that a port's wire ends on
# the die's edge. The die grows to a whole number of pitches.
proc heimap::assembly::grid {die} {
    variable grid
    set pitch $heimap::layout::pitch
    set reach $heimap::layout::cut_reach
    lassign $die x1 y1 x2 y2
    set nx [expr {int(ceil(($x2 - $x1 - 2 * $reach) / $pitch - 1e-9)) + 1}]
    set ny [expr {int(ceil(($y2 - $y1 - 2 * $reach) / $pitch - 1e-9)) + 1}]
    set grid [dict create x0 [expr {$x1 + $reach}] y0 [expr {$y1 + $reach}] nx $nx ny $ny]
    list $x1 $y1 [snap [expr {$x1 + 2 * $reach + ($nx - 1) * $pitch}]] [snap [expr {$y1 + 2 * $reach + ($ny - 1) * $pitch}]]
}

proc heimap::assembly::node_x {i} {
    variable grid
    snap [expr {[dict get $grid x0] + $i * $heimap::layout::pitch}]
}

proc heimap::assembly::node_y {j} {
    variable grid
    snap [expr {[dict get $grid y0] + $j * $heimap::layout::pitch}]
}

proc heimap::assembly::nearest {value origin count} {
    set k [expr {round(($value - $origin) / $heimap::layout::pitch)}]
    expr {max(0, min($count - 1, $k))}
}

# Closes the nodes of one layer near a rectangle to every net but its own. A
# rectangle of no net closes them to all.
proc heimap::assembly::claim {layer box net} {
    variable grid
    variable owner
    variable clearance
    if {$layer ni {m4 m5}} return
    set pitch $heimap::layout::pitch
    dict with grid {}
    lassign $box bx1 by1 bx2 by2
    set i1 [expr {max(0, int(ceil(($bx1 - $clearance - $x0) / $pitch)))}]
    set i2 [expr {min($nx - 1, int(floor(($bx2 + $clearance - $x0) / $pitch)))}]
    set j1 [expr {max(0, int(ceil(($by1 - $clearance - $y0) / $pitch)))}]
    set j2 [expr {min($ny - 1, int(floor(($by2 + $clearance - $y0) / $pitch)))}]
    set level [expr {$layer eq "m4" ? 0 : 1}]
    set who [expr {$net eq "" ? "*" : $net}]
    for {set i $i1} {$i <= $i2} {incr i} {
        set px [expr {$x0 + $i * $pitch}]
        set dx [expr {max(0.0, $bx1 - $px, $px - $bx2)}]
        for {set j $j1} {$j <= $j2} {incr j} {
            set py [expr {$y0 + $j * $pitch}]
            set dy [expr {max(0.0, $by1 - $py, $py - $by2)}]
            if {hypot($dx, $dy) >= $clearance} continue
            set id [expr {($level * $ny + $j) * $nx + $i}]
            if {![info exists owner($id)]} {
                set owner($id) $who
            } elseif {$owner($id) ne $who} {
                set owner($id) *
            }
        }
    }
}

# OBSTACLES

# Obstacles are kept by layer in square bins, so that a shape is checked
# only against the metal near it.
proc heimap::assembly::bins {layer box margin} {
    variable bin
    lassign $box x1 y1 x2 y2
    set keys {}
    for {set i [expr {int(floor(($x1 - $margin) / $bin))}]} {$i <= int(floor(($x2 + $margin) / $bin))} {incr i} {
        for {set j [expr {int(floor(($y1 - $margin) / $bin))}]} {$j <= int(floor(($y2 + $margin) / $bin))} {incr j} {
            lappend keys $layer,$i,$j
        }
    }
    return $keys
}

proc heimap::assembly::obstacle {layer box net} {
    variable obstacles
    foreach key [bins $layer $box 0.0] { lappend obstacles($key) [list {*}$box $net] }
    claim $layer $box $net
}

proc heimap::assembly::near {layer box margin} {
    variable obstacles
    set found {}
    foreach key [bins $layer $box $margin] {
        if {[info exists obstacles($key)]} { lappend found {*}$obstacles($key) }
    }
    return $found
}

# A shape of ours on a layer is clear when it keeps the space from all metal
# of other nets there.
proc heimap::assembly::clear {layer box net} {
    variable space
    foreach other [near $layer $box $space] {
        if {[lindex $other 4] eq $net && $net ne ""} continue
        if {[gap $box [lrange $other 0 3]] < $space - 1e-6} { return 0 }
    }
    return 1
}

# DRAWING STATE

proc heimap::assembly::reset {} {
    variable obstacles
    array unset obstacles
    array set obstacles {}
    variable owner
    array unset owner
    array set owner {}
    variable shapes {}
    variable labels {}
    variable accesses [dict create]
    variable routes [dict create]
}

# A shape of the top level, kept with its net
proc heimap::assembly::draw {layer box net} {
    variable shapes
    set box [lmap value $box { snap $value }]
    lappend shapes [list $layer {*}$box $net]
    obstacle $layer $box $net
}

# SUPPLIES

# Each row's VSS rail runs along its baseline over the rails of its cells and
# meets a spine at the die's left edge. Each cell's VDD rail is tied at its
# left end through a Metal2 strap to the row's VDD rail under the baseline,
# which meets a spine at the right edge.
proc heimap::assembly::supplies {cell plan leaves placed instances die} {
    variable gap
    variable spine
    variable supply_drop
    variable rail
    variable labels
    lassign $die dx1 dy1 dx2 dy2
    set nets [dict create]
    dict for {name instance} $instances {
        set ports [dict get $heimap::netlist::cells [dict get $instance cell] ports]
        foreach supply {VSS VDD} {
            set index [lsearch -exact $ports $supply]
            if {$index < 0} { heimap::fail "assembly of $cell: [dict get $instance cell] has no $supply port" }
            dict lappend nets $supply [lindex [dict get $instance nodes] $index]
        }
    }
    foreach supply {VSS VDD} {
        set names [lsort -unique [dict get $nets $supply]]
        if {[llength $names] != 1} { heimap::fail "assembly of $cell: the $supply rails of the sub-cells go to [join $names { and }]" }
        dict set nets $supply [lindex $names 0]
    }
    set ground [dict get $nets VSS]
    set power [dict get $nets VDD]
    set lowest {}
    set highest {}
    set vss_top {}
    set vss_bottom {}
    foreach row [lmap items [dict get $plan rows] { lmap item $items { lindex $item 0 } }] {
        set first [lindex $row 0]
        lassign [dict get $placed $first] left baseline
        lassign [dict get $leaves $first rails VSS] rx1 ry1 rx2 ry2
        set y1 [expr {$baseline + $ry1}]
        set y2 [expr {$baseline + $ry2}]
        set last [lindex $row end]
        lassign [dict get $placed $last] lx
        set end [expr {$lx + [lindex [dict get $leaves $last rails VSS] 2]}]
        draw m1 [list $dx1 $y1 $end $y2] $ground
        if {$vss_bottom eq {}} { set vss_bottom $y1 }
        set vss_top $y2

        set supply_y [snap [expr {$baseline - $supply_drop}]]
        set straps {}
        foreach name $row {
            lassign [dict get $placed $name] x y
            lassign [dict get $leaves $name rails VSS] vx1 vy1
            if {abs($vy1 - $ry1) > 1e-6} { heimap::fail "assembly of $cell: the VSS rail of $name is off its row's baseline" }
            lassign [dict get $leaves $name rails VDD] px1 py1 px2 py2
            set strap [snap [expr {$x + $px1 - $gap / 2.0}]]
            set tie_y [expr {$y + ($py1 + $py2) / 2.0}]
            draw m1 [list [expr {$strap - 0.195}] [expr {$y + $py1}] [expr {$x + $px1 + 0.2}] [expr {$y + $py2}]] $power
            draw via1 [around $strap $tie_y 0.1] $power
            draw m2 [list [expr {$strap - 0.13}] [expr {$supply_y - 0.145}] [expr {$strap + 0.13}] [expr {$tie_y + 0.145}]] $power
            draw via1 [around $strap $supply_y 0.1] $power
            lappend straps $strap
        }
        set left [expr {[heimap::layout::least $straps] - 0.195}]
        draw m1 [list $left [expr {$supply_y - $rail / 2.0}] $dx2 [expr {$supply_y + $rail / 2.0}]] $power
        if {$lowest eq {}} { set lowest [expr {$supply_y - $rail / 2.0}] }
        set highest [expr {$supply_y + $rail / 2.0}]
    }
    draw m1 [list $dx1 $vss_bottom [expr {$dx1 + $spine}] $vss_top] $ground
    draw m1 [list [expr {$dx2 - $spine}] $lowest $dx2 $highest] $power
    lappend labels [list $ground m1 [expr {$dx1 + $spine / 2.0}] [expr {($vss_bottom + $vss_top) / 2.0}]]
    lappend labels [list $power m1 [expr {$dx2 - $spine / 2.0}] [expr {($lowest + $highest) / 2.0}]]
    list $ground $power
}

# PIN ACCESS

# A pin is reached by a stack of cuts from its own metal up to Metal4, where
# a bar a wire wide meets a grid node. Each metal between takes a bar a wire
# wide, lying across or along, or a square, whichever keeps clear. A top
# plate's TopMetal1 tab is reached down through TopVia1 to Metal5 instead.
# Each candidate holds its grid node, the pin's rectangle, its fixed shapes
# and the choices of each pad.
proc heimap::assembly::candidates {net shape} {
    variable grid
    variable pad
    variable tab_via
    variable tab_pad
    variable tab_cut
    set pitch $heimap::layout::pitch
    set half [expr {$heimap::layout::wire / 2.0}]
    set reach $heimap::layout::cut_reach
    dict with grid {}
    lassign $shape layer bx1 by1 bx2 by2
    set found {}
    if {$layer eq "m6"} {
        set px [expr {($bx1 + $bx2) / 2.0}]
        set py [expr {$by1 + $tab_via}]
        set i [nearest $px $x0 $nx]
        set below [expr {int(floor(($py - $y0) / $pitch))}]
        foreach j [list $below [expr {$below - 1}]] {
            if {$j < 0} continue
            set bar [merge_box [around $px $py $tab_pad] [around [node_x $i] [node_y $j] $pad]]
            lappend found [dict create node [list 1 $i $j] pin $shape pads {} \
                               shapes [list [list via5 {*}[around $px $py $tab_cut]] [list m5 {*}$bar]]]
        }
        return $found
    }
    set level [string index $layer 1]
    set points {}
    if {$bx2 - $bx1 >= $by2 - $by1} {
        set py [expr {($by1 + $by2) / 2.0}]
        set below [expr {int(floor(($py - $y0) / $pitch))}]
        for {set i 0} {$i < $nx} {incr i} {
            set px [node_x $i]
            if {$px < $bx1 + 0.15 || $px > $bx2 - 0.15} continue
            foreach j [list $below [expr {$below + 1}]] {
                if {$j < 0 || $j >= $ny} continue
                set gy [node_y $j]
                set middle [expr {($py + $gy) / 2.0}]
                set length [expr {max(0.3, abs($py - $gy) / 2.0 + $reach)}]
                lappend points $px $py $i $j [list [list m4 [expr {$px - $half}] [expr {$middle - $length}] [expr {$px + $half}] [expr {$middle + $length}]]]
            }
        }
    } else {
        set px [expr {($bx1 + $bx2) / 2.0}]
        set left [expr {int(floor(($px - $x0) / $pitch))}]
        for {set j 0} {$j < $ny} {incr j} {
            set py [node_y $j]
            if {$py < $by1 + 0.15 || $py > $by2 - 0.15} continue
            foreach i [list $left [expr {$left + 1}]] {
                if {$i < 0 || $i >= $nx} continue
                set gx [node_x $i]
                lappend points $px $py $i $j [list \
                    [list m4 [expr {$px - $half}] [expr {$py - 0.3}] [expr {$px + $half}] [expr {$py + 0.3}]] \
                    [list m4 [expr {min($px, $gx) - $reach}] [expr {$py - $half}] [expr {max($px, $gx) + $reach}] [expr {$py + $half}]]]
            }
        }
    }
    foreach {px py i j connector} $points {
        set cuts {}
        set pads {}
        for {set k $level} {$k < 4} {incr k} {
            lappend cuts [list via$k {*}[around $px $py 0.1]]
            if {$k > $level} {
                lappend pads [list [list m$k [expr {$px - 0.3}] [expr {$py - $half}] [expr {$px + 0.3}] [expr {$py + $half}]] \
                                   [list m$k [expr {$px - $half}] [expr {$py - 0.3}] [expr {$px + $half}] [expr {$py + 0.3}]] \
                                   [list m$k {*}[around $px $py $pad]]]
            }
        }
        lappend found [dict create node [list 0 $i $j] pin $shape shapes [list {*}$cuts {*}$connector] pads $pads]
    }
    return $found
}

# The shapes of a candidate that keep clear of other nets, or nothing
proc heimap::assembly::feasible {candidate net} {
    variable owner
    variable grid
    lassign [dict get $candidate node] level i j
    set id [expr {($level * [dict get $grid ny] + $j) * [dict get $grid nx] + $i}]
    if {[info exists owner($id)] && $owner($id) ne $net} { return {} }
    set shapes [dict get $candidate shapes]
    foreach shape $shapes {
        if {![clear [lindex $shape 0] [lrange $shape 1 4] $net]} { return {} }
    }
    foreach choices [dict get $candidate pads] {
        set chosen {}
        foreach choice $choices {
            if {[clear [lindex $choice 0] [lrange $choice 1 4] $net]} { set chosen $choice; break }
        }
        if {$chosen eq {}} { return {} }
        lappend shapes $chosen
    }
    return $shapes
}

# The pins with the fewest candidates choose first, each the candidate
# nearest to the net's other pins.
proc heimap::assembly::choose_accesses {cell pins} {
    variable accesses
    set pending {}
    dict for {pin entry} $pins {
        set net [dict get $entry net]
        set open 0
        foreach candidate [dict get $entry candidates] {
            if {[llength [feasible $candidate $net]]} { incr open }
        }
        if {!$open} { heimap::fail "assembly of $cell: pin $pin of net $net has no room for a stack to Metal4" }
        lappend pending [list $pin $open]
    }
    foreach item [lsort -integer -index 1 $pending] {
        set pin [lindex $item 0]
        set entry [dict get $pins $pin]
        set net [dict get $entry net]
        lassign [dict get $entry toward] tx ty
        set best {}
        foreach candidate [dict get $entry candidates] {
            lassign [dict get $candidate node] level i j
            set distance [expr {hypot([node_x $i] - $tx, [node_y $j] - $ty)}]
            if {$best ne {} && $distance >= [lindex $best 0]} continue
            set shapes [feasible $candidate $net]
            if {[llength $shapes]} { set best [list $distance $candidate $shapes] }
        }
        if {$best eq {}} { heimap::fail "assembly of $cell: pin $pin of net $net is left no room by the stacks of other pins" }
        lassign $best distance candidate shapes
        foreach shape $shapes { draw [lindex $shape 0] [lrange $shape 1 4] $net }
        dict set accesses $pin [dict create net $net node [dict get $candidate node] pin [dict get $candidate pin] shapes $shapes]
    }
}

# SEARCH

# A* over both layers with a bucket queue. Costs favour each layer's own
# direction. Goals are nodes, or the column next to a side of the die, from
# which the wire runs on to the edge.
proc heimap::assembly::search {net sources goals edge} {
    variable grid
    variable owner
    variable costs
    dict with grid {}
    dict with costs {}
    set plane [expr {$nx * $ny}]
    set points {}
    foreach id [dict keys $goals] {
        set rest [expr {$id % $plane}]
        lappend points [expr {$rest % $nx}] [expr {$rest / $nx}]
    }
    set column [expr {$edge eq "left" ? 1 : ($edge eq "right" ? $nx - 2 : -1)}]
    set outer [expr {$edge eq "left" ? 0 : $nx - 1}]
    array set cost {}
    array set from {}
    array set buckets {}
    set low 1000000000
    set high 0
    foreach id $sources {
        set cost($id) 0
        set from($id) -1
        set rest [expr {$id % $plane}]
        set i [expr {$rest % $nx}]
        set j [expr {$rest / $nx}]
        set h 1000000000
        foreach {gi gj} $points { set h [expr {min($h, $along * (abs($gi - $i) + abs($gj - $j)))}] }
        if {$column >= 0} { set h [expr {min($h, $along * abs($i - $column))}] }
        lappend buckets($h) [list $id 0]
        set low [expr {min($low, $h)}]
        set high [expr {max($high, $h)}]
    }
    set reached -1
    for {set f $low} {$f <= $high} {incr f} {
        if {![info exists buckets($f)]} continue
        while {[llength $buckets($f)]} {
            lassign [lindex $buckets($f) end] id g
            set buckets($f) [lrange $buckets($f) 0 end-1]
            if {$g > $cost($id)} continue
            set level [expr {$id / $plane}]
            set rest [expr {$id % $plane}]
            set i [expr {$rest % $nx}]
            set j [expr {$rest / $nx}]
            if {[dict exists $goals $id]} { set reached $id; break }
            if {$level == 1 && $i == $column} {
                set outside [expr {$plane + $j * $nx + $outer}]
                if {![info exists owner($outside)] || $owner($outside) eq $net} {
                    set from($outside) $id
                    set reached $outside
                    break
                }
            }
            set moves {}
            if {$level == 0} {
                if {$j > 0} { lappend moves [expr {$id - $nx}] $along }
                if {$j < $ny - 1} { lappend moves [expr {$id + $nx}] $along }
                if {$i > 0} { lappend moves [expr {$id - 1}] $across }
                if {$i < $nx - 1} { lappend moves [expr {$id + 1}] $across }
                lappend moves [expr {$id + $plane}] $via
            } else {
                if {$i > 0} { lappend moves [expr {$id - 1}] $along }
                if {$i < $nx - 1} { lappend moves [expr {$id + 1}] $along }
                if {$j > 0} { lappend moves [expr {$id - $nx}] $across }
                if {$j < $ny - 1} { lappend moves [expr {$id + $nx}] $across }
                lappend moves [expr {$id - $plane}] $via
            }
            foreach {next step} $moves {
                if {[info exists owner($next)] && $owner($next) ne $net} continue
                set total [expr {$g + $step}]
                if {[info exists cost($next)] && $cost($next) <= $total} continue
                set cost($next) $total
                set from($next) $id
                set rest [expr {$next % $plane}]
                set ni [expr {$rest % $nx}]
                set nj [expr {$rest / $nx}]
                set h 1000000000
                foreach {gi gj} $points { set h [expr {min($h, $along * (abs($gi - $ni) + abs($gj - $nj)))}] }
                if {$column >= 0} { set h [expr {min($h, $along * abs($ni - $column))}] }
                set key [expr {$total + $h}]
                lappend buckets($key) [list $next $total]
                if {$key > $high} { set high $key }
            }
        }
        if {$reached >= 0} break
    }
    if {$reached < 0} { return {} }
    set path {}
    for {set id $reached} {$id >= 0} {set id $from($id)} { lappend path $id }
    lreverse $path
}

# Wires and cuts along a path of nodes. A straight run of one layer is one
# wire, and a change of layer is a Via4.
proc heimap::assembly::path_shapes {path} {
    variable grid
    set nx [dict get $grid nx]
    set plane [expr {$nx * [dict get $grid ny]}]
    set nodes [lmap id $path {
        set rest [expr {$id % $plane}]
        list [expr {$id / $plane}] [expr {$rest % $nx}] [expr {$rest / $nx}]
    }]
    set found {}
    set run [list [lindex $nodes 0]]
    foreach node [lrange $nodes 1 end] {
        set previous [lindex $run end]
        if {[lindex $node 0] != [lindex $previous 0]} {
            lappend found {*}[run_shape $run] [list via4 {*}[around [node_x [lindex $node 1]] [node_y [lindex $node 2]] 0.1]]
            set run [list $node]
        } elseif {[llength $run] >= 2 && ([lindex $run 0 1] == [lindex $run 1 1]) != ([lindex $previous 1] == [lindex $node 1])} {
            lappend found {*}[run_shape $run]
            set run [list $previous $node]
        } else {
            lappend run $node
        }
    }
    lappend found {*}[run_shape $run]
}

proc heimap::assembly::run_shape {run} {
    if {[llength $run] < 2} { return {} }
    set half [expr {$heimap::layout::wire / 2.0}]
    set reach $heimap::layout::cut_reach
    lassign [lindex $run 0] level si sj
    lassign [lindex $run end] level ei ej
    set x1 [node_x [expr {min($si, $ei)}]]
    set x2 [node_x [expr {max($si, $ei)}]]
    set y1 [node_y [expr {min($sj, $ej)}]]
    set y2 [node_y [expr {max($sj, $ej)}]]
    set layer m[expr {4 + $level}]
    if {$si == $ei} {
        list [list $layer [expr {$x1 - $half}] [expr {$y1 - $reach}] [expr {$x2 + $half}] [expr {$y2 + $reach}]]
    } else {
        list [list $layer [expr {$x1 - $reach}] [expr {$y1 - $half}] [expr {$x2 + $reach}] [expr {$y2 + $half}]]
    }
}

# Each net grows a tree from its first pin, taking in the nearest pin or
# side at each search.
proc heimap::assembly::route_net {net pins side} {
    variable accesses
    variable grid
    set plane [expr {[dict get $grid nx] * [dict get $grid ny]}]
    set nx [dict get $grid nx]
    set goals [dict create]
    foreach pin $pins {
        lassign [dict get $accesses $pin node] level i j
        dict set goals [expr {$level * $plane + $j * $nx + $i}] $pin
    }
    set first [lindex [dict keys $goals] 0]
    set tree [list $first]
    set goals [dict remove $goals $first]
    set found {}
    set edge {}
    while {[dict size $goals] || $side ne ""} {
        set path [search $net $tree $goals $side]
        if {![llength $path]} { return -code error "net $net" }
        set end [lindex $path end]
        if {[dict exists $goals $end]} {
            set goals [dict remove $goals $end]
        } else {
            set edge $end
            set side ""
        }
        lappend found {*}[path_shapes $path]
        foreach id $path { if {$id ni $tree} { lappend tree $id } }
        foreach shape $found { claim [lindex $shape 0] [lrange $shape 1 4] $net }
    }
    if {$net in [quiet_nets]} {
        foreach shape $found { shun [lindex $shape 0] [lrange $shape 1 4] $net }
    }
    list $found $edge
}

proc heimap::assembly::quiet_nets {} {
    variable plan_now
    expr {[dict exists $plan_now quiet] ? [dict get $plan_now quiet] : {}}
}

# A quiet net keeps the nodes next to its wires, which no other net has
# taken yet, so that no other net runs beside it on the next track.
proc heimap::assembly::shun {layer box net} {
    variable grid
    variable owner
    variable clearance
    if {$layer ni {m4 m5}} return
    set pitch $heimap::layout::pitch
    set reach [expr {$clearance + $pitch}]
    dict with grid {}
    lassign $box bx1 by1 bx2 by2
    set i1 [expr {max(0, int(ceil(($bx1 - $reach - $x0) / $pitch)))}]
    set i2 [expr {min($nx - 1, int(floor(($bx2 + $reach - $x0) / $pitch)))}]
    set j1 [expr {max(0, int(ceil(($by1 - $reach - $y0) / $pitch)))}]
    set j2 [expr {min($ny - 1, int(floor(($by2 + $reach - $y0) / $pitch)))}]
    set level [expr {$layer eq "m4" ? 0 : 1}]
    for {set i $i1} {$i <= $i2} {incr i} {
        for {set j $j1} {$j <= $j2} {incr j} {
            set id [expr {($level * $ny + $j) * $nx + $i}]
            if {![info exists owner($id)]} { set owner($id) $net }
        }
    }
}

# Nets are routed in the plan's order and then by their spread. A net that
# finds no way is moved to the front and all are routed again.
proc heimap::assembly::route {cell nets sides first} {
    variable owner
    variable attempts
    variable grid
    variable routes
    array set before [array get owner]
    set rest [lsort -command [list apply {{a b} {
        expr {[lindex $b 1] > [lindex $a 1] ? 1 : ([lindex $b 1] < [lindex $a 1] ? -1 : 0)}
    }}] [lmap net [dict keys $nets] {
        if {$net in $first} continue
        list $net [llength [dict get $nets $net]]
    }]]
    set order [list {*}$first {*}[lmap item $rest { lindex $item 0 }]]
    for {set attempt 0} {$attempt < $attempts} {incr attempt} {
        array unset owner
        array set owner [array get before]
        set routes [dict create]
        set failed {}
        foreach net $order {
            set side [expr {[dict exists $sides $net] ? [dict get $sides $net] : ""}]
            if {[catch {route_net $net [dict get $nets $net] $side} result]} {
                set failed $net
                break
            }
            dict set routes $net $result
        }
        if {$failed eq ""} return
        set order [list $failed {*}[lsearch -all -inline -not -exact $order $failed]]
    }
    heimap::fail "assembly of $cell: no route found for net $failed after $attempts orders"
}

# CHECK

# Every net's drawn metal, joined through its cuts, is one piece with the
# metal of each of its pins and with its port's label.
proc heimap::assembly::check {} {
    variable shapes
    variable accesses
    variable labels
    set faults {}
    set nets [lsort -unique [lmap shape $shapes { lindex $shape 5 }]]
    foreach net $nets {
        set pieces [lmap shape $shapes { expr {[lindex $shape 5] eq $net ? [lrange $shape 0 4] : [continue]} }]
        set ends {}
        dict for {pin access} $accesses {
            if {[dict get $access net] ne $net} continue
            lappend pieces [lrange [dict get $access pin] 0 4]
            lappend ends [expr {[llength $pieces] - 1}] $pin
        }
        foreach label $labels {
            lassign $label text layer x y
            if {$text ne $net} continue
            lappend pieces [list $layer $x $y $x $y]
            lappend ends [expr {[llength $pieces] - 1}] "label $text"
        }
        set group {}
        for {set k 0} {$k < [llength $pieces]} {incr k} { lappend group $k }
        set count [llength $pieces]
        for {set a 0} {$a < $count} {incr a} {
            lassign [lindex $pieces $a] la
            for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
                lassign [lindex $pieces $b] lb
                if {[joined $la $lb] && [gap [lrange [lindex $pieces $a] 1 4] [lrange [lindex $pieces $b] 1 4]] <= 0.0} {
                    set ga [lindex $group $a]
                    set gb [lindex $group $b]
                    if {$ga != $gb} { set group [lmap g $group { expr {$g == $gb ? $ga : $g} }] }
                }
            }
        }
        set seen [lsort -unique [lmap {index name} $ends { lindex $group $index }]]
        if {[llength $seen] > 1} { lappend faults "net $net is in [llength $seen] pieces" }
    }
    return $faults
}

# Two shapes can join when they are of one metal, or a cut and a metal it joins
proc heimap::assembly::joined {a b} {
    if {$a eq $b} { return [string match m* $a] }
    foreach {cut metal} [list $a $b $b $a] {
        if {[regexp {^via(\d)$} $cut -> k] && $metal in [list m$k m[expr {$k + 1}]]} { return 1 }
    }
    return 0
}

# SCRIPT

proc heimap::assembly::script {cell sizes {nets {}}} {
    variable plans
    variable labels
    variable routes
    variable die
    variable placed
    variable outlines
    if {![drawable $cell]} { heimap::fail "cell $cell has no assembly plan" }
    set plan [dict get $plans $cell]
    set instances [instances $cell $sizes]
    if {![llength $nets]} { set nets [nets $cell $sizes] }

    # SUB-CELLS
    set leaves [dict create]
    dict for {name instance} $instances {
        dict set leaves $name [leaf [dict get $instance cell] $sizes]
    }
    dict for {net pins} $nets {
        foreach pin $pins {
            lassign $pin name port
            if {![dict exists $instances $name]} { heimap::fail "assembly of $cell: net $net takes a pin of $name, which $cell does not hold" }
            set model [dict get $instances $name cell]
            if {$port ni [dict get $heimap::netlist::cells $model ports]} {
                heimap::fail "assembly of $cell: net $net takes pin $port of $name, which $model does not have"
            }
        }
    }

    # FLOOR PLAN
    variable plan_now $plan
    lassign [place $cell $leaves $instances] placed die
    overlaps $cell $leaves $placed
    set die [grid $die]
    reset
    set outlines [lmap {name origin} $placed { moved [dict get $leaves $name outline] {*}$origin }]
    block_leaves $leaves $instances

    # SUPPLIES AND PINS
    set supply_nets [supplies $cell $plan $leaves $placed $instances $die]
    if {[shielded]} { shields $cell $leaves $placed [lindex $supply_nets 0] }
    set sides [sides $cell $plan $nets $supply_nets]
    set routed [dict create]
    set pins [dict create]
    dict for {net members} $nets {
        if {$net in $supply_nets} continue
        dict set routed $net [lmap pin $members { join $pin . }]
        set pins [dict merge $pins [pins $cell $net $members $leaves $sides]]
    }
    choose_accesses $cell $pins

    # ROUTES
    set first [expr {[dict exists $plan first] ? [dict get $plan first] : {}}]
    foreach net $first {
        if {![dict exists $routed $net]} { heimap::fail "assembly of $cell: the plan routes $net first, but $cell has no such net" }
    }
    route $cell $routed $sides $first
    dict for {net result} $routes {
        lassign $result found edge
        foreach shape $found { draw [lindex $shape 0] [lrange $shape 1 4] $net }
        if {$edge ne ""} { lappend labels [list $net m5 {*}[node_place $edge]] }
    }
    fill_notches $cell

    # CHECK
    set faults [check]
    if {[llength $faults]} { heimap::fail "assembly of $cell: [join $faults {; }]" }
    render $cell $instances $placed
}

# Metal of a sub-cell's port belongs to the net on that port. All other
# metal, and the plates, close the nodes around them to every net.
proc heimap::assembly::block_leaves {leaves instances} {
    variable placed
    variable plate_space
    variable space
    dict for {name instance} $instances {
        lassign [dict get $placed $name] x y
        set ports [dict get $heimap::netlist::cells [dict get $instance cell] ports]
        foreach shape [dict get $leaves $name shapes] {
            set index [lsearch -exact $ports [lindex $shape 5]]
            set net [expr {$index < 0 ? "" : [lindex [dict get $instance nodes] $index]}]
            obstacle [lindex $shape 0] [moved [lrange $shape 1 4] $x $y] $net
        }
        set plate [dict get $leaves $name plate]
        if {![llength $plate]} continue
        set wide [expr {$plate_space - $space}]
        lassign [moved $plate $x $y] px1 py1 px2 py2
        set keep [list [expr {$px1 - $wide}] [expr {$py1 - $wide}] [expr {$px2 + $wide}] [expr {$py2 + $wide}]]
        obstacle m5 $keep ""
        obstacle m4 [expr {[shielded] ? $keep : [list $px1 $py1 $px2 $py2]}] ""
    }
}

# SHIELDS

proc heimap::assembly::shielded {} {
    variable plan_now
    expr {[dict exists $plan_now plates] && [dict get $plan_now plates] eq "over"}
}

# Under each plate that stands over other cells, a Metal4 plane on VSS
# shields the bottom plate from the devices and wires below. It keeps the
# wide-metal space from the plate cell's own lines, which end under the
# plate's lower margin, and is tied to a VSS rail under it by stacks of cuts.
proc heimap::assembly::shields {cell leaves placed ground} {
    variable plate_space
    variable shapes
    set wire $heimap::layout::wire
    set half [expr {$wire / 2.0}]
    set rails [lmap shape $shapes {
        expr {[lindex $shape 0] eq "m1" && [lindex $shape 5] eq $ground ? [lrange $shape 1 4] : [continue]}
    }]
    set drawn {}
    dict for {name origin} $placed {
        set plate [dict get $leaves $name plate]
        if {![llength $plate]} continue
        lassign $origin x y
        lassign [moved $plate $x $y] sx1 sy1 sx2 sy2
        foreach shape [dict get $leaves $name shapes] {
            if {[lindex $shape 0] ne "m4"} continue
            lassign [moved [lrange $shape 1 4] $x $y] mx1 my1 mx2 my2
            if {$mx2 < $sx1 - $plate_space || $mx1 > $sx2 + $plate_space || $my2 < $sy1 - $plate_space} continue
            if {$my2 > ($sy1 + $sy2) / 2.0} { heimap::fail "assembly of $cell: a Metal4 line of $name reaches far under its plate" }
            set sy1 [snap [expr {max($sy1, $my2 + $plate_space)}]]
        }
        set shield [list $sx1 $sy1 $sx2 $sy2]
        draw m4 $shield $ground

        # ties to VSS
        set ties 0
        set last -1e9
        foreach rail $rails {
            lassign $rail rx1 ry1 rx2 ry2
            set ty [snap [expr {($ry1 + $ry2) / 2.0}]]
            if {$ty < $sy1 + 0.3 || $ty > $sy2 - 0.3} continue
            for {set tx [snap [expr {max($rx1, $sx1) + 0.4}]]} {$tx < min($rx2, $sx2) - 0.4} {set tx [snap [expr {$tx + 0.05}]]} {
                if {$tx < $last + 4.0} continue
                set stack [list [list via1 {*}[around $tx $ty 0.1]] \
                               [list m2 [expr {$tx - 0.3}] [expr {$ty - $half}] [expr {$tx + 0.3}] [expr {$ty + $half}]] \
                               [list via2 {*}[around $tx $ty 0.1]] \
                               [list m3 [expr {$tx - 0.3}] [expr {$ty - $half}] [expr {$tx + 0.3}] [expr {$ty + $half}]] \
                               [list via3 {*}[around $tx $ty 0.1]]]
                set free 1
                foreach piece $stack {
                    if {![clear [lindex $piece 0] [lrange $piece 1 4] $ground]} { set free 0; break }
                }
                if {!$free} continue
                foreach piece $stack { draw [lindex $piece 0] [lrange $piece 1 4] $ground }
                set last $tx
                incr ties
            }
        }
        if {!$ties} { heimap::fail "assembly of $cell: the shield under the plate of $name finds no VSS rail to stand on" }
        lappend drawn $name $ties
    }
    return $drawn
}

# The side of the die that each port reaches; the supplies have their spines
proc heimap::assembly::sides {cell plan nets supply_nets} {
    set sides [dict create]
    if {[dict exists $plan ports]} {
        dict for {side names} [dict get $plan ports] {
            if {$side ni {left right}} { heimap::fail "assembly of $cell: ports go on the left or right side, not $side" }
            foreach port $names {
                if {![dict exists $nets $port]} { heimap::fail "assembly of $cell: the plan puts $port on the $side side, but $cell has no such net" }
                dict set sides $port $side
            }
        }
    }
    foreach port [dict get $heimap::netlist::cells $cell ports] {
        if {$port ni $supply_nets && ![dict exists $sides $port]} { heimap::fail "assembly of $cell: the plan gives port $port no side" }
    }
    return $sides
}

# Each pin of a net with its metal, its candidates and the place it leans
# toward: the middle of the net's other pins and of its side of the die.
proc heimap::assembly::pins {cell net members leaves sides} {
    variable placed
    variable die
    set found [dict create]
    set middles {}
    foreach pin $members {
        lassign $pin name port
        lassign [dict get $placed $name] x y
        set metal {}
        foreach shape [dict get $leaves $name shapes] {
            if {[lindex $shape 5] ne $port || [lindex $shape 0] ni {m1 m2 m3 m4 m6}} continue
            lappend metal [list [lindex $shape 0] {*}[moved [lrange $shape 1 4] $x $y]]
        }
        if {![llength $metal]} { heimap::fail "assembly of $cell: $name has no metal on its pin $port" }
        lassign [lindex $metal 0] layer x1 y1 x2 y2
        dict set found [join $pin .] [dict create net $net metal $metal middle [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]]
    }
    dict for {pin entry} $found {
        set points [lmap {other item} $found { expr {$other eq $pin ? [continue] : [dict get $item middle]} }]
        if {[dict exists $sides $net]} {
            lassign $die dx1 dy1 dx2 dy2
            lappend points [list [expr {[dict get $sides $net] eq "left" ? $dx1 : $dx2}] [lindex [dict get $entry middle] 1]]
        }
        if {![llength $points]} { heimap::fail "assembly of $cell: net $net has only the pin $pin" }
        set sx 0.0
        set sy 0.0
        foreach point $points {
            set sx [expr {$sx + [lindex $point 0]}]
            set sy [expr {$sy + [lindex $point 1]}]
        }
        dict set found $pin toward [list [expr {$sx / [llength $points]}] [expr {$sy / [llength $points]}]]
        set candidates {}
        foreach shape [dict get $entry metal] { lappend candidates {*}[candidates $net $shape] }
        dict set found $pin candidates $candidates
    }
    return $found
}

proc heimap::assembly::node_place {id} {
    variable grid
    set nx [dict get $grid nx]
    set rest [expr {$id % ($nx * [dict get $grid ny])}]
    list [node_x [expr {$rest % $nx}]] [node_y [expr {$rest / $nx}]]
}

# Two pieces of one net on one layer that come nearer than the space without
# touching are joined by metal between them. A bridge narrower than a wire
# takes the box around both pieces instead, and must itself keep the space.
proc heimap::assembly::fill_notches {cell} {
    variable shapes
    variable space
    set wire $heimap::layout::wire
    set added {}
    foreach shape $shapes {
        lassign $shape layer ax1 ay1 ax2 ay2 net
        if {$layer ni {m2 m3 m4 m5}} continue
        set a [list $ax1 $ay1 $ax2 $ay2]
        foreach other [near $layer $a $space] {
            lassign $other bx1 by1 bx2 by2 owner
            if {$owner ne $net} continue
            set distance [gap $a [list $bx1 $by1 $bx2 $by2]]
            if {$distance <= 1e-6 || $distance >= $space - 1e-6} continue
            if {min($ax2, $bx2) - max($ax1, $bx1) >= $wire} {
                set bridge [list [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}] [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}]]
            } elseif {min($ay2, $by2) - max($ay1, $by1) >= $wire} {
                set bridge [list [expr {min($ax2, $bx2)}] [expr {max($ay1, $by1)}] [expr {max($ax1, $bx1)}] [expr {min($ay2, $by2)}]]
            } else {
                set bridge [merge_box $a [list $bx1 $by1 $bx2 $by2]]
            }
            set bridge [lmap value $bridge { snap $value }]
            if {![clear $layer $bridge $net]} {
                heimap::fail "assembly of $cell: two pieces of $net on $layer near ([um $ax1], [um $ay1]) are too close to join or to keep apart"
            }
            lappend added [list $layer {*}$bridge $net]
        }
    }
    set added [lsort -unique $added]
    foreach shape $added { draw [lindex $shape 0] [lrange $shape 1 4] [lindex $shape 5] }
    return [llength $added]
}

proc heimap::assembly::render {cell instances placed} {
    variable shapes
    variable labels
    variable order
    set lines [list "# generated by heimap layout (lib/heimap/assembly.tcl)" "" \
                   "if \{\[catch \{" "drc off"]

    # The leaf engine names a device's cell after the device alone, so two
    # leaves may hold cells of one name. Each leaf's device cells are renamed
    # after the leaf before the next leaf is read.
    foreach model [lsort -unique [lmap {name instance} $instances { dict get $instance cell }]] {
        lappend lines "gds read [file join .. gds $model.gds]" \
            "foreach child \[cellname list children $model\] { cellname rename \$child ${model}_\$child }"
    }
    lappend lines "load $cell -silent"

    # SUB-CELLS
    dict for {name instance} $instances {
        lassign [dict get $placed $name] x y
        lappend lines "box [um $x] [um $y] [um $x] [um $y]" \
            "getcell [dict get $instance cell] child 0 0 parent [um $x] [um $y]" "identify $name" "select clear"
    }

    # SHAPES
    lappend lines {*}[heimap::layout::closing_lines $cell $shapes $labels $order]
    return [join $lines \n]\n
}

# The outline of all that is drawn, sub-cells and top level
proc heimap::assembly::extent {} {
    variable shapes
    variable outlines
    set box {}
    foreach outline $outlines { set box [expr {[llength $box] ? [merge_box $box $outline] : $outline}] }
    foreach shape $shapes { set box [merge_box $box [lrange $shape 1 4]] }
    return $box
}

proc heimap::assembly::summary {cell} {
    variable routes
    lassign [extent] x1 y1 x2 y2
    format "assembled %s: %.2f um by %.2f um, %.1f um2, %d nets routed" $cell [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
        [expr {($x2 - $x1) * ($y2 - $y1)}] [dict size $routes]
}

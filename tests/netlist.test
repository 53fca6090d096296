source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc sized_into {name} {
    set into [fresh_folder $name]
    lassign [run_heimap size -into $into] status
    return $into
}

# WRITING
test netlist-1 {the default sizing gives the committed netlist} -body {
    set into [sized_into netlist_default]
    lassign [run_heimap netlist -sizes [file join $into sizes.tcl] -into $into] status
    set built [lrange [split [heimap::read_file [file join $into cscg_sampler.spice]] \n] 1 end]
    set committed [lrange [split [heimap::read_file [file join $project cells cscg_sampler.spice]] \n] 1 end]
    list $status [expr {$built eq $committed}]
} -result {0 1}

test netlist-2 {every device of the sizes appears once with its width, length and fingers, and no m=} -body {
    lassign [default_sizing] spec sizes
    set path [file join [fresh_folder netlist_devices] cscg_sampler.spice]
    heimap::netlist::write cscg_sampler $sizes $path test
    set text [heimap::read_file $path]
    set found 0
    dict for {name device} $sizes {
        set pattern "^X[string toupper $name] .* [dict get $device model] w=[dict get $device w]u l=[dict get $device l]u"
        if {[dict get $device model] ne "cap_cmim"} { append pattern " ng=[dict get $device nf]" }
        incr found [llength [regexp -all -inline -line "$pattern\$" $text]]
    }
    list [expr {$found == [dict size $sizes]}] [regexp {\mm=} $text]
} -result {1 0}

# REFUSALS
test netlist-3 {missing sizes are refused} -body {
    set into [fresh_folder netlist_missing]
    lassign [run_heimap netlist -sizes [file join $into sizes.tcl] -into $into] status output errors
    list $status [string match "*not found; run heimap size*" $errors] [file exists $into]
} -result {1 1 0}

test netlist-4 {garbled sizes are refused} -body {
    set into [fresh_folder netlist_garbled]
    set sizes [makeFile "cscg_sampler \{source \{w 1" garbled_sizes.tcl]
    lassign [run_heimap netlist -sizes $sizes -into $into] status output errors
    list $status [string match "*is not a Tcl dict*" $errors] [file exists $into]
} -result {1 1 0}

test netlist-5 {sizes without a device of the cell are refused} -body {
    lassign [default_sizing] spec sizes
    heimap::netlist::write cscg_sampler [dict remove $sizes s2_p] [file join [fresh_folder netlist_short] cscg_sampler.spice] test
} -returnCodes error -result {sizes of cscg_sampler hold no device s2_p}

# LAYOUT REFUSALS
test layout-1 {layout with missing sizes is refused before Magic runs} -body {
    set into [fresh_folder layout_missing]
    lassign [run_heimap layout -sizes [file join $into sizes.tcl] -into $into] status output errors
    list $status [string match "*not found; run heimap size*" $errors] [file exists $into]
} -result {1 1 0}

test layout-2 {a finger too narrow for its straps is refused with one line} -body {
    lassign [default_sizing] spec sizes
    dict set sizes s2_n w 0.49
    dict set sizes s2_n nf 1
    heimap::layout::script cscg_sampler $sizes
} -returnCodes error -match glob -result {layout of s2_n: a finger of 0.49 um is under the 0.5 um*}

# COMPARATOR AND RAMP
set drawn_sizes {
    cscg_comparator {
        input_p {model sg13_lv_pmos w 1.00 l 0.13 nf 1}
        sink_n {model sg13_lv_nmos w 3.00 l 4.00 nf 2}
        offset_n {model sg13_lv_nmos w 1.00 l 4.00 nf 1}
        offset_switch_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        s0_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        s0_p {model sg13_lv_pmos w 0.50 l 0.13 nf 1}
        load_n {model sg13_lv_nmos w 2.00 l 1.00 nf 1}
        bias_cap_n {model sg13_lv_nmos w 4.00 l 4.00 nf 2}
        hold_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        restore_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        restore_p {model sg13_lv_pmos w 0.50 l 0.13 nf 1}
        out_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        out_p {model sg13_lv_pmos w 1.00 l 0.13 nf 1}
        rst_inverter_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        rst_inverter_p {model sg13_lv_pmos w 1.00 l 0.13 nf 1}
    }
    cscg_ramp {
        bias_n {model sg13_lv_nmos w 1.00 l 4.00 nf 1}
        mirror_n {model sg13_lv_nmos w 0.50 l 4.00 nf 1}
        enable_n {model sg13_lv_nmos w 0.50 l 0.13 nf 1}
        idle_p {model sg13_lv_pmos w 0.50 l 0.13 nf 1}
        c1 {model cap_cmim w 11.500 l 11.500}
    }
}

# Shapes of one layer that lie over an x range and wholly below a y
proc shapes_under {layer left right top} {
    lmap shape $heimap::layout::shapes {
        lassign $shape kind x1 y1 x2 y2
        expr {$kind eq $layer && $x2 > $left && $x1 < $right && $y2 <= $top ? $shape : [continue]}
    }
}

test layout-3 {the ramp's top plate, which no column reaches, gets a TopMetal1 tab with the PR label} -body {
    set text [heimap::layout::script cscg_ramp [dict get $drawn_sizes cscg_ramp]]
    set tabs [lmap shape $heimap::layout::shapes { expr {[lindex $shape 0] eq "m6" ? $shape : [continue]} }]
    list [llength $tabs] [regexp -all {\mpaint via5\M} $text] [regexp {\nlabel PR c m6\n} $text] [regexp {\nplace c1 sg13g2::cap_cmim } $text]
} -result {1 0 1 1}

test layout-4 {the ramp carries PM up from the NMOS odd side past a PMOS whose odd side is on VDD} -body {
    heimap::layout::script cscg_ramp [dict get $drawn_sizes cscg_ramp]
    lassign [dict get $heimap::layout::rows n] bottom_row
    lassign [dict get $heimap::layout::rows p] top_row
    set lines [lmap shape $heimap::layout::shapes { expr {[lindex $shape 0] eq "m4" ? [lrange $shape 1 end] : [continue]} }]
    list [llength [lsort -unique [lmap box $lines { lindex $box 0 }]]] \
        [expr {[heimap::layout::least [lmap box $lines { lindex $box 1 }]] < $bottom_row}] \
        [expr {[heimap::layout::most [lmap box $lines { lindex $box 3 }]] > $top_row}]
} -result {1 1 1}

test layout-5 {a MOS capacitor takes every contact column to the rail and has no strap} -body {
    heimap::layout::script cscg_comparator [dict get $drawn_sizes cscg_comparator]
    lassign [dict get $heimap::layout::rows n] edge
    set found {}
    foreach device $heimap::layout::devices {
        lassign $device name model finger length fingers kind centre
        if {$name ni {load_n bias_cap_n}} continue
        set half [expr {$fingers * ($length + 0.38) / 2.0}]
        set left [expr {$centre - $half - 0.2}]
        set right [expr {$centre + $half + 0.2}]
        set stubs [llength [lmap shape [shapes_under m1 $left $right $edge] {
            lassign $shape kind x1 y1 x2
            expr {$y1 < $edge - $finger - 0.3 && $x2 - $x1 < 0.5 ? $shape : [continue]}
        }]]
        lappend found $name [llength [shapes_under m2 $left $right $edge]] [llength [shapes_under via1 $left $right $edge]] $stubs
    }
    return $found
} -result {bias_cap_n 0 0 3 load_n 0 0 2}

test layout-6 {the comparator has no plate and places no MIM} -body {
    set text [heimap::layout::script cscg_comparator [dict get $drawn_sizes cscg_comparator]]
    list [regexp {cap_cmim} $text] [regexp -all {\nplace \S+ sg13g2::sg13_lv_[np]mos } $text]
} -result {0 15}

test layout-7 {sizes of the comparator without a device of it are refused} -body {
    heimap::layout::script cscg_comparator [dict remove [dict get $drawn_sizes cscg_comparator] bias_cap_n]
} -returnCodes error -result {sizes of cscg_comparator hold no device bias_cap_n}

test layout-8 {sizes of the ramp without its plate are refused} -body {
    heimap::layout::script cscg_ramp [dict remove [dict get $drawn_sizes cscg_ramp] c1]
} -returnCodes error -result {sizes of cscg_ramp hold no device c1}

test layout-9 {a plate whose top net is on devices too must have a column to carry it} -setup {
    set kept $heimap::layout::plans
    dict set heimap::layout::plans cscg_sampler plate {device c2 bottom s1}
} -body {
    lassign [default_sizing] spec sizes
    heimap::layout::script cscg_sampler $sizes
} -cleanup {
    set heimap::layout::plans $kept
} -returnCodes error -match glob -result {layout of cscg_sampler: the top plate of c2 is on PL, which * also takes, but no column carries it up}

test layout-10 {a MOS capacitor sharing a column with a PMOS is refused} -setup {
    set kept $heimap::layout::plans
    dict set heimap::layout::plans cscg_comparator columns load {load_n restore_p}
} -body {
    heimap::layout::script cscg_comparator [dict get $drawn_sizes cscg_comparator]
} -cleanup {
    set heimap::layout::plans $kept
} -returnCodes error -result {column load of cscg_comparator: a MOS capacitor takes a column of its own}

test layout-11 {Magic draws the comparator and the ramp from their sizes} -body {
    set into [fresh_folder layout_drawn]
    file mkdir $into
    set sizes [file join $into sizes.tcl]
    heimap::write_file $sizes $drawn_sizes
    lassign [run_heimap layout -sizes $sizes -into $into] status output errors
    list $status [file size [file join $into gds cscg_comparator.gds]] [file size [file join $into gds cscg_ramp.gds]] $errors
} -match glob -result {0 [1-9]* [1-9]* {}}

cleanupTests

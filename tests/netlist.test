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

cleanupTests

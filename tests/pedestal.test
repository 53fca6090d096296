source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc case {name} { file join $::project tests cases $name }

proc femtofarads {pairs} {
    lmap pair [lsort [dict keys $pairs]] { format "%s %.3f" $pair [expr {[dict get $pairs $pair] * 1e15}] }
}

# The sizes of every default cell and of the whole cell
proc default_library {} {
    set library [dict remove [default_cells] spec windows]
    dict set library cscg [heimap::cscg::size $library]
    return $library
}

# WIRING OF THE WHOLE CELL
test pedestal-1.1 {the whole cell flattens under the extraction's net names, with as many devices as its extraction lists} -body {
    lassign [heimap::wiring::flatten cscg [default_library]] cards nets
    list [lmap net {PWM_OUT VSS pr pl pm s1 s2 cmp_out nbias sample xcomparator_p1 xcomparator_q xsampler_sd xlogic_armed_slow xramp_rd} { expr {$net in $nets} }] \
         [lmap net {PR P1 xcomparator_P1 q} { expr {$net in $nets} }] [llength $cards] \
         [llength [lsearch -all -inline -regexp $cards {^XCOMPARATOR_INPUT_P_\d+ xcomparator_p1 pr VDD VDD sg13_lv_pmos }]]
} -result {{1 1 1 1 1 1 1 1 1 1 1 1 1 1 1} {0 0 0 0} 154 1}

test pedestal-1.2 {pieces of the flattened nets count under their nets, and a capacitor inside one net is left out} -body {
    femtofarads [heimap::wiring::from_extraction [case wiring_flat.spice] [heimap::wiring::nets cscg [default_library]]]
} -result {{PWM_OUT pr 1.200} {VSS xcomparator_p1 2.500} {pr xcomparator_p1 0.300}}

test pedestal-1.3 {a capacitor onto a net inside an instance that the drawn cell does not hold fails} -body {
    heimap::wiring::from_extraction [case wiring_flat_stranger.spice] [heimap::wiring::nets cscg [default_library]]
} -returnCodes error -result {capacitor Cw1 reaches net xcomparator_p2, which the cell's netlist does not hold}

test pedestal-1.4 {heimap wiring writes the whole cell's table from the sizes it is given} -body {
    set into [fresh_folder wiring_whole]
    set sizes [file join $into sizes.tcl]
    heimap::write_file $sizes "# default sizes\n[default_library]\n"
    lassign [run_heimap wiring -into $into -sizes $sizes cscg [case wiring_flat.spice]] status output
    list $status $output [femtofarads [heimap::wiring::table cscg [file join $into cscg.tsv]]]
} -result [list 0 "wrote [heimap::relative [file join $scratch_root wiring_whole cscg.tsv]]: 3 pairs of nets, 4.00 fF in all" \
    {{PWM_OUT pr 1.200} {VSS xcomparator_p1 2.500} {pr xcomparator_p1 0.300}}]

test pedestal-1.5 {heimap wiring without sizes fails and writes nothing} -body {
    set into [fresh_folder wiring_unsized]
    lassign [run_heimap wiring -into $into -sizes [file join $into absent.tcl] cscg [case wiring_flat.spice]] status output errors
    list $status [string match "heimap: sizes * not found; run heimap size" $errors] [file exists [file join $into cscg.tsv]]
} -result {1 1 0}

test pedestal-1.6 {the committed table of the whole cell reaches only nets of the drawn cell and holds the shields under PM} -body {
    set pairs [heimap::wiring::table cscg]
    set subckt [heimap::wiring::flat_subckt cscg [default_library] $pairs]
    list [expr {[dict get $pairs {VSS pm}] > 30e-15 && [dict get $pairs {VSS pm}] < 50e-15}] \
         [llength [lsearch -all $subckt CWIRE*]] [expr {[llength [lsearch -all $subckt CWIRE*]] == [dict size $pairs]}]
} -match glob -result {1 * 1}

test pedestal-1.7 {wiring onto a net that the drawn cell does not hold fails} -body {
    heimap::wiring::flat_subckt cscg [default_library] [dict create {PWM_OUT xcomparator_p2} 1e-15]
} -returnCodes error -result {the wiring of cscg reaches net xcomparator_p2, which the drawn cell does not hold}

test pedestal-1.8 {pairs reaching a net that the drawn cell does not hold are left out, whichever comes first} -body {
    set pairs [dict create {PWM_OUT pr} 1e-15 {xppm_delayed9 VSS} 2e-15 {VSS xppm_delayed8} 0.5e-15]
    lassign [heimap::wiring::held cscg [default_library] $pairs] held left_out missing
    list [dict keys $held] [dict keys $left_out] $missing [heimap::wiring::stale_note tables/wiring/cscg.tsv $left_out $missing]
} -result {{{PWM_OUT pr}} {{xppm_delayed9 VSS} {VSS xppm_delayed8}} {xppm_delayed8 xppm_delayed9} {tables/wiring/cscg.tsv is stale: 2 pairs with 2.50 fF reach nets that the drawn cell does not hold (xppm_delayed8, xppm_delayed9) and are left out; run make wiring after the layout}}

test pedestal-1.9 {a table whose nets the drawn cell all holds leaves nothing out} -body {
    lassign [heimap::wiring::held cscg [default_library] [heimap::wiring::table cscg]] held left_out missing
    list [expr {[dict size $held] == [dict size [heimap::wiring::table cscg]]}] [dict size $left_out] $missing
} -result {1 0 {}}

# PEDESTAL FROM A RECORD
# A record of PWM_OUT at 1.2 V with 0.1 ns edges, from {rise fall} pulses,
# and high at the end where the last fall is empty
proc record {pulses stop} {
    set rows [list {0 0}]
    foreach pulse $pulses {
        lassign $pulse rise fall
        lappend rows [list [expr {$rise - 0.05e-9}] 0] [list [expr {$rise + 0.05e-9}] 1.2]
        if {$fall ne {}} { lappend rows [list [expr {$fall - 0.05e-9}] 1.2] [list [expr {$fall + 0.05e-9}] 0] }
    }
    lappend rows [list $stop [lindex $rows end 1]]
}

proc widths_of {pulses} {
    set found [heimap::pedestal::pulses [record $pulses 500e-9] 1.2]
    lmap width [heimap::pedestal::widths $found 200e-9 3] { format %.3f [expr {$width * 1e9}] }
}

test pedestal-2.1 {the widths of the measured cycles and their intercept} -body {
    set widths [widths_of {{26e-9 90e-9} {226e-9 256e-9} {426e-9 466e-9}}]
    list $widths [format %.3f [expr {[heimap::pedestal::intercept {0.1 0.2} [lmap width $widths { expr {$width * 1e-9} }]] * 1e9}]]
} -result {{30.000 40.000} 20.000}

# The tool's widths at tt on the default cell
test pedestal-2.2 {the intercept against a hand calculation} -body {
    format %.3f [expr {[heimap::pedestal::intercept {0.1 0.2} {33.2e-9 43.5e-9}] * 1e9}]
} -result 22.900

test pedestal-2.3 {a second pulse in a measured cycle fails} -body {
    widths_of {{26e-9 90e-9} {226e-9 256e-9} {426e-9 466e-9} {480e-9 490e-9}}
} -returnCodes error -result {cycle 3 of the pedestal transient, PL at VREF - 0.20 swing, holds 2 PWM_OUT pulses, not one}

test pedestal-2.4 {a measured cycle without a pulse fails} -body {
    widths_of {{26e-9 90e-9} {426e-9 466e-9}}
} -returnCodes error -result {cycle 2 of the pedestal transient, PL at VREF - 0.10 swing, holds 0 PWM_OUT pulses, not one}

test pedestal-2.5 {a pulse still high at the end of the run fails} -body {
    widths_of {{26e-9 90e-9} {226e-9 256e-9} {426e-9 {}}}
} -returnCodes error -result {the PWM_OUT pulse at VREF - 0.20 swing is still high in the middle of the ramp window, so the pedestal leaves no room for the full scale}

test pedestal-2.6 {PWM_OUT high at the start of the run fails} -body {
    heimap::pedestal::pulses {{0 1.2} {1e-9 0}} 1.2
} -returnCodes error -result {PWM_OUT is high at the start of the pedestal transient}

test pedestal-2.7 {widths that do not grow give no pedestal} -body {
    heimap::pedestal::intercept {0.1 0.2} {30e-9 30e-9}
} -returnCodes error -result {the pulse at 0.20 swing (30.000 ns) is no longer than at 0.10 swing (30.000 ns), so no pedestal can be drawn}

foreach {name text result} {
    garbled "time v(pwm_out)\n0 0\n1e-9 nan\n"      {has a row that is not two numbers: '1e-9 nan'}
    header  "time v(ppm_out)\n0 0\n1e-9 0\n"        {does not hold the columns time and v(pwm_out)}
    short   "time v(pwm_out)\n0 0\n"                {holds fewer than two rows}
} {
    test pedestal-2.8.$name "a $name record fails" -body {
        heimap::pedestal::read_record [makeFile $text record_$name.txt]
    } -cleanup { removeFile record_$name.txt } -returnCodes error -match glob -result "* $result"
}

test pedestal-2.9 {a missing record fails} -body {
    heimap::pedestal::read_record [file join $scratch_root absent.txt]
} -returnCodes error -match glob -result {ngspice wrote no *absent.txt}

test pedestal-2.10 {the transient without the whole cell's wiring table fails and says how to make it} -setup {
    set saved $heimap::wiring::folder
    set heimap::wiring::folder [fresh_folder no_tables]
} -body {
    heimap::pedestal::transient [dict get [default_cells] spec] [default_library] tt
} -cleanup {
    set heimap::wiring::folder $saved
} -returnCodes error -match glob -result {no wiring table *no_tables/cscg.tsv; run make wiring}

# TIMING BUDGET
set spec_5 {update_rate_mhz 5 full_scale_ns 100}
set spec_10 {update_rate_mhz 10 full_scale_ns 50}

proc budget_lines {spec changes} {
    set all [dict create]
    foreach corner {tt ss ff} {
        dict set all $corner {pedestal_ns 10 s2_delay_ns 1 dt_ns 1}
    }
    dict for {key value} $changes { dict set all ss $key $value }
    heimap::pedestal::judge $spec $all
}

# At 5 MHz the window runs from 25 ns to 175 ns and the hold starts at
# 185 ns: 25 + 20 + 110 = 155 ns, and 155 + 5 + 5 = 165 ns.
test pedestal-3.1 {the budget of one corner against a hand calculation} -body {
    dict map {key value} [heimap::pedestal::budget $spec_5 {pedestal_ns 20 s2_delay_ns 5 dt_ns 5}] { format %.2f $value }
} -result {compare_ns 25.00 pulse_end_ns 155.00 window_end_ns 175.00 window_slack_ns 20.00 sample_end_ns 165.00 hold_ns 185.00 hold_slack_ns 20.00}

# The other corners keep a pedestal of 10 ns and 1 ns each for S2's delay
# and dt. At 5 MHz 25 + 40 + 110 = 175 ns is the window's end, where S2's
# delay and dt still leave 1 ns to the hold; with a pedestal of 30 ns the
# pulse ends at 165 ns and S2's delay and dt have 20 ns to the hold. At
# 10 MHz the window ends at 87.5 ns, 12.5 + 20 + 55.
foreach {name spec changes count} {
    window_inside     spec_5  {pedestal_ns 39.99 s2_delay_ns 4 dt_ns 5}  0
    window_past       spec_5  {pedestal_ns 40.01 s2_delay_ns 4 dt_ns 5}  1
    hold_inside       spec_5  {pedestal_ns 30 s2_delay_ns 10 dt_ns 9.99} 0
    hold_past         spec_5  {pedestal_ns 30 s2_delay_ns 10 dt_ns 10.01} 1
    rate_inside       spec_10 {pedestal_ns 19.99 s2_delay_ns 1 dt_ns 1}  0
    rate_past         spec_10 {pedestal_ns 20.01 s2_delay_ns 1 dt_ns 1}  1
} {
    test pedestal-3.2.$name "the timing invariant ($name)" -body {
        llength [budget_lines [set $spec] $changes]
    } -result $count
}

test pedestal-3.3 {a violation names the invariant, the corner and the figures} -body {
    budget_lines $spec_5 {pedestal_ns 40.01 s2_delay_ns 4 dt_ns 5}
} -result {{invariant timing violated at ss: a pulse of x = 1.10 ends at 175.01 ns (pedestal 40.01 ns), after the ramp window's end at 175.00 ns}}

test pedestal-3.4 {a corner past both limits gives one line with both} -body {
    budget_lines $spec_5 {pedestal_ns 41 s2_delay_ns 6 dt_ns 7}
} -result {{invariant timing violated at ss: a pulse of x = 1.10 ends at 176.00 ns (pedestal 41.00 ns), after the ramp window's end at 175.00 ns, and its sample ends at 189.00 ns (S2 delay 6.00 ns, dt 7.00 ns), after SW_INV rises at 185.00 ns}}

# tt has 3 ns to the window's end and 11 ns to the hold, and ss 10 ns to
# the window's end and 14 ns to the hold, or 2 ns with 18 ns for S2's
# delay and dt.
test pedestal-3.5 {the worst corner is the one of least slack, in either order} -body {
    set tt {pedestal_ns 37 s2_delay_ns 1 dt_ns 1}
    set ss {pedestal_ns 30 s2_delay_ns 3 dt_ns 3}
    list [heimap::pedestal::worst $spec_5 [dict create tt $tt ss $ss]] [heimap::pedestal::worst $spec_5 [dict create ss $ss tt $tt]] \
         [heimap::pedestal::worst $spec_5 [dict create tt $tt ss {pedestal_ns 30 s2_delay_ns 8 dt_ns 10}]] \
         [heimap::pedestal::worst $spec_5 [dict create ss {pedestal_ns 30 s2_delay_ns 8 dt_ns 10} tt $tt]]
} -result {{tt 3.0} {tt 3.0} {ss 2.0} {ss 2.0}}

test pedestal-3.6 {a corner without the S2 delay fails} -body {
    heimap::pedestal::judge $spec_5 {tt {pedestal_ns 20 dt_ns 5}}
} -returnCodes error -result {the timing budget has no number s2_delay_ns}

test pedestal-3.7 {a pedestal that is no number fails} -body {
    heimap::pedestal::budget $spec_5 {pedestal_ns 2O s2_delay_ns 5 dt_ns 5}
} -returnCodes error -result {the timing budget has no number pedestal_ns}

test pedestal-3.8 {no corner to take the budget at fails} -body {
    heimap::pedestal::worst $spec_5 {}
} -returnCodes error -result {no corner to take the timing budget at}

# A full scale of 110 ns keeps the specification feasible, 1.4 times it
# and the window fitting the 162 ns between auto-zero and hold, but at ss
# a pulse of x = 1.10 then needs 25 + 121 ns and the pedestal.
test pedestal-3.9 {a full scale past the budget stops heimap size at ss with status 3, one line and nothing written} -body {
    set into [fresh_folder timing_past]
    lassign [run_heimap size -into $into [spec_with full_scale_110.tcl {full_scale_ns 110}]] status output errors
    list $status [llength [split $errors \n]] [string match {invariant timing violated at ss: a pulse of x = 1.10 ends at * ns (pedestal * ns), after the ramp window's end at 175.00 ns*} $errors] \
         [file exists [file join $into predicted.json]]
} -cleanup { removeFile full_scale_110.tcl } -result {3 1 1 0}

# PREDICTION AGAINST THE EXTRACTED CELL
# The pedestal figures of one signoff run of the ramp bench stand in for a
# run of the bench here, which would need the extraction.
test pedestal-4.1 {the predicted pedestal lies within 10% of the extracted cell's at tt, ss and ff} -body {
    set spec [dict get [default_cells] spec]
    set library [default_library]
    set faults {}
    set count 0
    foreach line [split [heimap::read_file [file join $project tests fixtures extracted_pedestal.txt]] \n] {
        if {$line eq "" || [string match #* $line] || [string match corner* $line]} continue
        lassign $line corner extracted
        set predicted [dict get [heimap::pedestal::transient $spec $library $corner] pedestal_ns]
        set error [expr {abs($extracted / $predicted - 1.0) * 100.0}]
        if {$error > 10.0} { lappend faults [format "%s: extracted %.2f ns, predicted %.2f ns, %.1f%% apart" $corner $extracted $predicted $error] }
        incr count
    }
    list $count $faults
} -result {3 {}}

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench ppm.tcl]

proc ppm_sizing {} {
    if {![info exists ::ppm_sizing]} {
        set spec [heimap::spec::read $::default_spec]
        set ::ppm_sizing [list $spec [heimap::ppm::size $spec]]
    }
    return $::ppm_sizing
}

# A tables folder holding one corner's delay-stage table as given
proc stage_table {name text} {
    set folder [fresh_folder $name]
    heimap::write_file [file join $folder tt delay_stage.tsv] $text
    return $folder
}

proc with_tables {folder script} {
    set saved $heimap::tables::folder
    set heimap::tables::folder $folder
    set status [catch {uplevel 1 $script} result options]
    set heimap::tables::folder $saved
    return -options $options $result
}

# TABLES
test ppm-1.1 {the delay stage at a table row reads that row} -body {
    with_tables [stage_table stage_rows "load_w\tfall_ns\trise_ns\n1.0\t1.5\t0.2\n2.0\t2.5\t0.3\n"] {
        heimap::tables::delay_stage tt 2.0
    }
} -result {2.5 0.3}

test ppm-1.2 {between rows the delay is interpolated along the width} -body {
    with_tables [stage_table stage_between "load_w\tfall_ns\trise_ns\n1.0\t1.5\t0.2\n2.0\t2.5\t0.3\n"] {
        lmap value [heimap::tables::delay_stage tt 1.25] { format %.4f $value }
    }
} -result {1.7500 0.2250}

test ppm-1.3 {a width outside the rows is an error} -body {
    heimap::tables::delay_stage tt 8.5
} -returnCodes error -result {delay-stage load width 8.5 lies outside the tables (0.5 to 8.0)}

test ppm-1.4 {a garbled delay-stage table fails} -body {
    with_tables [stage_table stage_garbled "load_w\tfall_ns\trise_ns\n1.0\tfast\t0.2\n2.0\t2.5\t0.3\n"] {
        heimap::tables::delay_stage tt 1.5
    }
} -returnCodes error -match glob -result {table */stage_garbled/tt/delay_stage.tsv: 'fast' is not a number}

test ppm-1.5 {a delay-stage table with widths out of order fails} -body {
    with_tables [stage_table stage_order "load_w\tfall_ns\trise_ns\n2.0\t2.5\t0.3\n1.0\t1.5\t0.2\n"] {
        heimap::tables::delay_stage tt 1.5
    }
} -returnCodes error -match glob -result {*does not hold rising load widths}

test ppm-1.6 {a missing delay-stage table fails} -body {
    with_tables [fresh_folder stage_missing] { heimap::tables::delay_stage tt 1.5 }
} -returnCodes error -match glob -result {table */stage_missing/tt/delay_stage.tsv not found; run heimap tables}

# PREDICTION
test ppm-2.1 {the sized delay stages give window_ns at tt within the 10 nm width step} -body {
    lassign [ppm_sizing] spec sizes
    within [dict get [heimap::ppm::figures $spec $sizes tt] dt_ns] [dict get $spec window_ns] 0.005
} -result 1

test ppm-2.2 {the window is twice the stage delay plus the output gates, worked out from the rows of the tt tables apart from the tool's lookup} -body {
    lassign [ppm_sizing] spec sizes
    set width [expr {[dict get $sizes load1_p w] + $heimap::ppm::wiring / [heimap::ppm::load_per_width tt]}]
    set rows [lindex [heimap::tables::read_tsv [heimap::tables::path tt delay_stage]] 1]
    foreach row $rows {
        if {[lindex $row 0] <= $width} { set below $row } elseif {![info exists above]} { set above $row }
    }
    set share [expr {($width - [lindex $below 0]) / ([lindex $above 0] - [lindex $below 0])}]
    set stage [expr {[lindex $below 1] + $share * ([lindex $above 1] - [lindex $below 1])}]
    lassign [lindex [heimap::tables::read_tsv [heimap::tables::path tt output_gates]] 1 0] rise fall
    within [dict get [heimap::ppm::figures $spec $sizes tt] dt_ns] [expr {2.0 * $stage + $fall - $rise}] 1e-6
} -result 1

# The tables' stage sits in a uniform chain, where it drives and is driven by
# like stages. In the generator the first stage has PWM's sharp edge and the
# second drives the small inverter, which the prediction does not model.
test ppm-2.3 {the predicted window without wiring agrees with a transient of the schematic at tt within 2%} -body {
    lassign [ppm_sizing] spec sizes
    set saved $heimap::ppm::wiring
    set heimap::ppm::wiring 0.0
    set predicted [dict get [heimap::ppm::figures $spec $sizes tt] dt_ns]
    set heimap::ppm::wiring $saved
    set folder [heimap::spice_folder [file join $scratch_root ppm_window]]
    heimap::netlist::write cscg_ppm $sizes [file join $folder cscg_ppm.spice] test
    heimap::write_file [file join $folder run.sp] "ppm window
.lib cornerMOSlv.lib mos_tt
.temp 27
.include cscg_ppm.spice
VDD vdd 0 1.2
VPWM pwm 0 pwl(0 0 5n 0 5.1n 1.2 20n 1.2 20.1n 0)
XP pwm ppm vdd 0 cscg_ppm
CP ppm 0 15f
.control
tran 10p 40n 0 20p
meas tran width trig v(ppm) val=0.6 rise=1 targ v(ppm) val=0.6 fall=1
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    set measured [expr {[printed $log width] * 1e9}]
    within $measured $predicted 0.02
} -result 1

test ppm-2.4 {the window of the schematic moves by under 1% between 5 fF and 30 fF on PPM} -body {
    lassign [ppm_sizing] spec sizes
    set folder [heimap::spice_folder [file join $scratch_root ppm_load]]
    heimap::netlist::write cscg_ppm $sizes [file join $folder cscg_ppm.spice] test
    heimap::write_file [file join $folder run.sp] "ppm window under two loads
.lib cornerMOSlv.lib mos_tt
.temp 27
.include cscg_ppm.spice
VDD vdd 0 1.2
VPWM pwm 0 pwl(0 0 5n 0 5.1n 1.2 20n 1.2 20.1n 0)
XL pwm ppm_light vdd 0 cscg_ppm
XH pwm ppm_heavy vdd 0 cscg_ppm
CL ppm_light 0 5f
CH ppm_heavy 0 30f
.control
tran 10p 40n 0 20p
meas tran light trig v(ppm_light) val=0.6 rise=1 targ v(ppm_light) val=0.6 fall=1
meas tran heavy trig v(ppm_heavy) val=0.6 rise=1 targ v(ppm_heavy) val=0.6 fall=1
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    within [printed $log heavy] [printed $log light] 0.01
} -result 1

# WINDOW INVARIANT
test ppm-3.1 {a window just under a tenth of the cycle holds} -body {
    heimap::ppm::window_fault {tt 5.0 ss 19.99} 5
} -result {}

test ppm-3.2 {a window of a tenth of the cycle is a violation} -body {
    heimap::ppm::window_fault {tt 5.0 ss 20.0} 5
} -result {invariant window_fraction violated at ss: dt 20.00 ns takes 0.100 of the 200.0 ns cycle, not under 0.1}

test ppm-3.3 {a window just past a tenth of the cycle is a violation} -body {
    heimap::ppm::window_fault {tt 5.0 ss 20.01} 5
} -match glob -result {invariant window_fraction violated at ss: dt 20.01 ns*}

test ppm-3.4 {the slowest corner is picked with the slow corner last} -body {
    heimap::ppm::window_fault {tt 5.0 ff 3.5 ss 20.5} 5
} -match glob -result {*violated at ss: dt 20.50 ns*}

test ppm-3.5 {the slowest corner is picked with the slow corner first} -body {
    heimap::ppm::window_fault {ss 20.5 tt 5.0 ff 3.5} 5
} -match glob -result {*violated at ss: dt 20.50 ns*}

test ppm-3.6 {the rate scales the share, so the same window fails at 10 MHz} -body {
    list [heimap::ppm::window_fault {tt 5.0 ss 10.5} 5] [string match {*violated at ss*} [heimap::ppm::window_fault {tt 5.0 ss 10.5} 10]]
} -result {{} 1}

test ppm-3.7 {no windows fail} -body {
    heimap::ppm::window_fault {} 5
} -returnCodes error -result {no sampling window was predicted}

# Windows this long fit the cycle only with a shorter full scale.
test ppm-3.8 {a window just inside the invariant at the slow corner passes the sizing check} -body {
    set spec [heimap::spec::read [spec_with window_inside.tcl {window_ns 13.2 full_scale_ns 50}]]
    set all [heimap::ppm::all_figures $spec [heimap::ppm::size $spec]]
    set fraction [lindex [heimap::greatest [dict map {corner figures} $all { dict get $figures window_fraction }]] 1]
    list [expr {$fraction > 0.099 && $fraction < 0.1}] [heimap::ppm::judge $spec $all]
} -result {1 {}}

test ppm-3.9 {a window just past the invariant stops heimap size with status 3, one line and nothing written} -body {
    set into [fresh_folder window_past]
    lassign [run_heimap size -into $into [spec_with window_past.tcl {window_ns 13.3 full_scale_ns 50}]] status output errors
    list $status [llength [split $errors \n]] [string match "invariant window_fraction violated at ss: *" $errors] [file exists $into]
} -result {3 1 1 0}

# BAD INPUT
test ppm-4.1 {a window that the delay stages cannot reach is refused with one line naming window_ns} -body {
    set into [fresh_folder window_far]
    lassign [run_heimap size -into $into [spec_with window_far.tcl {window_ns 40 full_scale_ns 50}]] status output errors
    list $status [llength [split $errors \n]] [string match "heimap: specification: window_ns 40 lies outside *" $errors] [file exists $into]
} -result {1 1 1 0}

test ppm-4.2 {a window too short for the delay stages is refused} -body {
    set into [fresh_folder window_near]
    lassign [run_heimap size -into $into [spec_with window_near.tcl {window_ns 0.5}]] status output errors
    list $status [string match "heimap: specification: window_ns 0.5 lies outside *" $errors] [file exists $into]
} -result {1 1 0}

test ppm-4.3 {a window that is no number is refused} -body {
    set into [fresh_folder window_word]
    lassign [run_heimap size -into $into [spec_with window_word.tcl {window_ns five}]] status output errors
    list $status [string match "heimap: *window_ns*" $errors] [file exists $into]
} -result {1 1 0}

# BENCH: PULSES
proc record {points} {
    set rows {}
    foreach {time pwm ppm} $points { lappend rows [list $time $pwm $ppm] }
    return $rows
}

test ppm-5.1 {pulses are read at the level, interpolated} -body {
    set rows [record {0 0 0  1 0 0  2 0 1  3 0 1  4 0 0  5 0 0  6 0 1  7 0 0}]
    bench::pulses $rows 2 0.5 PPM
} -result {{1.5 3.5} {5.5 6.5}}

test ppm-5.2 {a record that starts inside a pulse fails} -body {
    bench::pulses [record {0 0 1  1 0 0  2 0 0}] 2 0.5 PPM
} -returnCodes error -result {PPM is high at the start of the run}

test ppm-5.3 {a record that ends inside a pulse fails} -body {
    bench::pulses [record {0 0 0  1 0 1  2 0 1}] 2 0.5 PPM
} -returnCodes error -result {PPM is still high at the end of the run}

test ppm-5.4 {each PWM fall starts one window} -body {
    lmap window [ppm::windows {{10.2e-9 15.2e-9} {30.3e-9 35.4e-9}} {10e-9 30e-9} 20e-9] {
        format "%.1f %.1f" {*}[lmap value $window { expr {$value * 1e9} }]
    }
} -result {{10.2 5.0} {30.3 5.1}}

test ppm-5.5 {a cycle with two PPM pulses fails} -body {
    ppm::windows {{10.2e-9 15.2e-9} {16e-9 17e-9} {30.3e-9 35.4e-9}} {10e-9 30e-9} 20e-9
} -returnCodes error -result {cycle 1 holds 2 PPM pulses, not one}

test ppm-5.6 {a cycle without a PPM pulse fails} -body {
    ppm::windows {{10.2e-9 15.2e-9}} {10e-9 30e-9} 20e-9
} -returnCodes error -result {cycle 2 holds 0 PPM pulses, not one}

test ppm-5.7 {a window that starts before the PWM fall fails} -body {
    ppm::windows {{9.5e-9 14.5e-9}} {10e-9} 20e-9
} -returnCodes error -result {the PPM pulse of cycle 1 starts -0.500 ns after the PWM fall, not within 1.0 ns}

test ppm-5.8 {a window that starts just past 1 ns after the PWM fall fails} -body {
    ppm::windows {{11.01e-9 16e-9}} {10e-9} 20e-9
} -returnCodes error -result {the PPM pulse of cycle 1 starts 1.010 ns after the PWM fall, not within 1.0 ns}

# BENCH: FIGURES
test ppm-6.1 {the widest window is picked, widest last} -body {
    ppm::widest {4.9 5.0 5.2}
} -result 5.2

test ppm-6.2 {the widest window is picked, widest first} -body {
    ppm::widest {5.2 5.0 4.9}
} -result 5.2

test ppm-6.3 {the largest error is picked whichever side it lies} -body {
    list [format %.3f [ppm::worst_error {4.9 5.2} 5.0]] [format %.3f [ppm::worst_error {5.2 4.9} 5.0]] \
         [format %.3f [ppm::worst_error {4.7 5.2} 5.0]]
} -result {4.000 4.000 6.000}

test ppm-6.4 {no windows fail} -body {
    ppm::worst_error {} 5.0
} -returnCodes error -result {no sampling window was measured}

test ppm-6.5 {the rate comes from the row, else from the specification} -body {
    set saved [array get ::env SIGNOFF_RATE_MHZ]
    unset -nocomplain ::env(SIGNOFF_RATE_MHZ)
    set plain [bench::rate {update_rate_mhz 5}]
    set ::env(SIGNOFF_RATE_MHZ) 10
    set given [bench::rate {update_rate_mhz 5}]
    unset ::env(SIGNOFF_RATE_MHZ)
    array set ::env $saved
    list $plain $given
} -result {5 10}

test ppm-6.6 {a garbled rate fails} -body {
    set saved [array get ::env SIGNOFF_RATE_MHZ]
    set ::env(SIGNOFF_RATE_MHZ) fast
    set status [catch {bench::rate {update_rate_mhz 5}} message]
    unset ::env(SIGNOFF_RATE_MHZ)
    array set ::env $saved
    list $status $message
} -result {1 {SIGNOFF_RATE_MHZ is 'fast', not a positive number}}

test ppm-6.7 {the PWM falls of the bench end each pulse before the hold} -body {
    lassign [ppm::waveform 200e-9] pwl falls
    lmap fall $falls { format %.2f [expr {$fall * 1e9}] }
} -result {37.05 295.05 555.05}

cleanupTests

namespace eval heimap {
    variable usage "usage: heimap tables ?-into DIR? ?CORNER ...?
       heimap size ?-into DIR? ?SPEC?
       heimap netlist ?-into DIR? ?-sizes FILE?
       heimap layout ?-into DIR? ?-sizes FILE?
       heimap wiring ?-into DIR? CELL EXTRACTED"
}

proc heimap::options {arguments defaults} {
    set options $defaults
    set rest {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        if {[string match -* $word] && [dict exists $defaults [string range $word 1 end]]} {
            if {![llength $arguments]} { fail "option $word needs a value" }
            set arguments [lassign $arguments value]
            dict set options [string range $word 1 end] $value
        } elseif {[string match -* $word]} {
            fail "unknown option $word"
        } else {
            lappend rest $word
        }
    }
    list $options $rest
}

proc heimap::command_tables {arguments} {
    lassign [options $arguments [list into [file join $heimap::root tables]]] options corners
    if {![llength $corners]} { set corners [corners::names] }
    foreach corner $corners { corners::get $corner }
    foreach corner $corners {
        set spent [tables::generate $corner [dict get $options into]]
        say "tables $corner written to [relative [file join [dict get $options into] $corner]], ngspice [format %.1f $spent] s of CPU"
    }
}

proc heimap::main {arguments} {
    variable usage
    set arguments [lassign $arguments command]
    set status [catch {
        switch -- $command {
            tables  { command_tables $arguments }
            size    { command_size $arguments }
            netlist { command_netlist $arguments }
            layout  { command_layout $arguments }
            wiring  { command_wiring $arguments }
            default { fail $usage }
        }
    } message options]
    if {!$status} { return 0 }
    switch -- [lindex [dict get $options -errorcode] 1] {
        REFUSED   { puts stderr "heimap: $message"; return 1 }
        INVARIANT { puts stderr $message; return 3 }
        default   { puts stderr "heimap: internal error: [dict get $options -errorinfo]"; return 2 }
    }
}

# WIRING

proc heimap::command_wiring {arguments} {
    lassign [options $arguments [list into $wiring::folder]] options rest
    if {[llength $rest] != 2} { fail "wiring takes a cell and its extracted netlist" }
    lassign $rest cell extracted
    if {![dict exists $netlist::cells $cell]} { fail "unknown cell $cell" }
    set pairs [wiring::from_extraction $extracted [netlist::nets $cell]]
    set path [file join [dict get $options into] $cell.tsv]
    wiring::write_table $cell $pairs $path [relative $extracted]
    set total 0.0
    dict for {pair value} $pairs { set total [expr {$total + $value}] }
    say [format "wrote %s: %d pairs of nets, %.2f fF in all" [relative $path] [dict size $pairs] [expr {$total * 1e15}]]
}

# SIZE

proc heimap::check_against_tables {spec path} {
    if {abs([dict get $spec vdd] - $corners::nominal_vdd) > 1e-9} {
        fail "specification $path: vdd [dict get $spec vdd] differs from the $corners::nominal_vdd V that the tables' corners are built around"
    }
    lassign [dict get $spec gate_range] bottom top
    set ceiling [expr {$tables::top}]
    if {$bottom < 0 || $top > $ceiling} {
        fail "specification $path: gate_range {$bottom $top} lies outside the tables (0 to $ceiling V)"
    }
    foreach corner [corners::names] {
        foreach device $tables::devices { tables::load $corner $device }
    }
}

proc heimap::json_value {value} {
    if {[string is list $value] && [llength $value] > 1 && [llength $value] % 2 == 0 && ![is_number [lindex $value 0]]} {
        set fields {}
        dict for {key inner} $value { lappend fields $key [json_value $inner] }
        return [json::write object {*}$fields]
    }
    if {[is_number $value]} { return [format %.6g $value] }
    json::write string $value
}

proc heimap::crossing_mark {corner} {
    expr {[corners::get $corner signed] ? "" : "  (crossing)"}
}

proc heimap::command_size {arguments} {
    package require json::write
    lassign [options $arguments [list into $heimap::output]] options rest
    # The release transients run beside the output folder, build/release for
    # the default, so that two sizings into two folders never share a run.
    set release::folder [file join [file dirname [file normalize [dict get $options into]]] release]
    set path [expr {[llength $rest] ? [lindex $rest 0] : [file join $heimap::root specs cscg_5mhz.tcl]}]
    if {[llength $rest] > 1} { fail "size takes one specification" }
    set spec [spec::read $path]
    check_against_tables $spec $path

    # PPM GENERATOR
    set ppm_sizes [lindex [ppm::sized $spec] 0]
    set ppm_figures [ppm::all_figures $spec $ppm_sizes]
    say "PPM generator sized: delay-stage loads [dict get $ppm_sizes load1_p w] um at L [dict get $ppm_sizes load1_p l] um"
    say [format "%-8s %7s %9s %9s %9s %9s" corner dt_ns stage_ns reset_ns delay_ns fraction]
    dict for {corner figures} $ppm_figures {
        say [format "%-8s %7.3f %9.3f %9.3f %9.3f %9.4f%s" $corner [dict get $figures dt_ns] [dict get $figures ppm_stage_ns] \
            [dict get $figures ppm_reset_ns] [dict get $figures ppm_delay_ns] [dict get $figures window_fraction] [crossing_mark $corner]]
    }
    set lines [ppm::judge $spec $ppm_figures]
    if {[llength $lines]} { violated $lines }

    set sampler_sizes [sampler::size $spec]
    set predicted [sampler::all_figures $spec $sampler_sizes]
    dict for {corner figures} $predicted {
        dict set predicted $corner [dict merge $figures [dict get $ppm_figures $corner]]
    }

    # RELEASES FROM A TRANSIENT OF THE SCHEMATIC
    # A source out of saturation or reach leaves no sample to time the
    # transient by, so the releases are simulated only where saturation holds.
    set saturated [expr {![llength [lsearch -all -inline [sampler::judge $predicted] "invariant saturation *"]]}]
    dict for {corner figures} $predicted {
        if {!$saturated} break
        set sample [expr {[dict get $figures dt_ns] * 1e-9 / [dict get $figures reach]}]
        set steps [release::steps $spec $sampler_sizes $corner $sample]
        dict set predicted $corner channel_lsb [dict get $figures injection_lsb]
        dict set predicted $corner release_steps $steps
        dict set predicted $corner injection_lsb [release::estimates $steps]
    }

    # SAMPLER
    say "sampler sized for [relative $path]: source W [dict get $sampler_sizes source w] um, S1 and steering [dict get $sampler_sizes s1_n w] um, S2 [dict get $sampler_sizes s2_n w] um, C2 [dict get $sampler_sizes c2 w] um square"
    say [format "%-8s %7s %7s %8s %8s %8s %9s %8s %8s %8s" corner reach dt_ns peak_ua drop_mv vdssat margin_mv s1_lsb s2_lsb steer_lsb]
    dict for {corner figures} $predicted {
        say [format "%-8s %7.3f %7.2f %8.2f %8.1f %8.3f %9.1f %8.2f %8.2f %8.2f%s" $corner \
            [dict get $figures reach] [dict get $figures dt_ns] [dict get $figures peak_ua] \
            [expr {[dict get $figures drop_s1_mv] + [dict get $figures drop_steer_mv]}] [dict get $figures vdssat] \
            [dict get $figures sat_margin_mv] {*}[lmap name {s1 s2 steer} {dict get $figures injection_lsb $name}] [crossing_mark $corner]]
    }
    set lines [sampler::judge $predicted]
    if {[llength $lines]} { violated $lines }

    # RAMP AND COMPARATOR
    set ramp_sizes [ramp::size $spec $sampler_sizes]
    set windows [dict map {corner figures} $predicted { dict get $figures dt_ns }]
    set comparator_sizes [comparator::size $spec $ramp_sizes $sampler_sizes $windows]
    set sizes [dict create cscg_sampler $sampler_sizes cscg_comparator $comparator_sizes cscg_ramp $ramp_sizes cscg_ppm $ppm_sizes]
    dict for {corner figures} $predicted {
        dict set predicted $corner [dict merge $figures \
            [comparator::figures $spec $comparator_sizes $ramp_sizes $sampler_sizes [dict get $windows $corner] $corner]]
    }
    say "ramp sized: diode [dict get $ramp_sizes bias_n w] um and mirror [dict get $ramp_sizes mirror_n w] um at L [dict get $ramp_sizes bias_n l] um, C1 [dict get $ramp_sizes c1 w] um square"
    say "comparator sized: input [dict get $comparator_sizes input_p w] um, sinks [dict get $comparator_sizes sink_n w] and [dict get $comparator_sizes offset_n w] um at L [dict get $comparator_sizes sink_n l] um, load [dict get $comparator_sizes load_n w] um at L [dict get $comparator_sizes load_n l] um"
    say [format "%-8s %8s %9s %8s %9s %10s %9s %9s %8s" corner iramp_ua fullscale slope_pr offset_mv pedestal trip_ua noise_uv x]
    dict for {corner figures} $predicted {
        say [format "%-8s %8.3f %9.2f %8.3f %9.1f %10.2f %9.2f %9.1f %8.2f%s" $corner \
            [dict get $figures iramp_ua] [dict get $figures full_scale_ns] [dict get $figures slope_pr_mv_ns] \
            [dict get $figures offset_mv] [dict get $figures pedestal_ns] [dict get $figures trip_ua] \
            [dict get $figures noise_uv] [dict get $figures quasi_static] [crossing_mark $corner]]
    }
    set lines [comparator::judge $predicted]
    if {[llength $lines]} { violated $lines }

    # LOGIC, INIT SWITCH AND BIAS MIRROR
    set init_sizes [init::size $spec $predicted]
    set bias_sizes [bias::size $ramp_sizes]
    dict set sizes cscg_logic [logic::size $spec $sampler_sizes]
    dict set sizes cscg_init $init_sizes
    dict set sizes cscg_bias $bias_sizes
    dict set sizes cscg [cscg::size $sizes]
    dict for {corner figures} $predicted {
        dict set predicted $corner [dict merge $figures [logic::figures $spec [dict get $sizes cscg_logic] $sampler_sizes $corner] \
            [init::figures $spec $init_sizes $figures $corner] [bias::figures $spec $bias_sizes $ramp_sizes $corner]]
    }
    say "init switch sized: [dict get $init_sizes init_n w] um in [dict get $init_sizes init_n nf] fingers, settling within [format %.2f [dict get $predicted tt init_limit_ns]] ns; bias copy and diode [dict get $bias_sizes copy_n w] um at L [dict get $bias_sizes copy_n l] um"
    say [format "%-8s %9s %8s %8s %9s %8s %9s %9s" corner settle_ns vinit ron_ohm nbias offset_mv bias_ua logic_ua]
    dict for {corner figures} $predicted {
        say [format "%-8s %9.3f %8.3f %8.1f %9.4f %8.2f %9.3f %9.3f%s" $corner \
            [dict get $figures init_settle_ns] [dict get $figures init_worst_vinit] [dict get $figures init_ron_ohm] \
            [dict get $figures nbias] [dict get $figures nbias_offset_mv] [dict get $figures bias_supply_ua] \
            [dict get $figures logic_supply_ua] [crossing_mark $corner]]
    }
    set lines [init::judge $predicted]
    if {[llength $lines]} { violated $lines }

    # SUPPLY
    say [format "%-8s %10s %8s %8s %8s %10s %9s" corner comparator ramp bias source switching supply_ua]
    dict for {corner figures} $predicted {
        set figures [dict merge $figures [supply::figures $spec $sizes $corner $figures]]
        dict set predicted $corner $figures
        say [format "%-8s %10.2f %8.2f %8.2f %8.2f %10.2f %9.2f%s" $corner {*}[lmap key {comparator_supply_ua ramp_supply_ua bias_supply_ua source_supply_ua switching_supply_ua supply_ua} {dict get $figures $key}] [crossing_mark $corner]]
    }
    say "comparator by phase (uA): auto-zero, start, ramp, rest with the decision, hold, node swings"
    say [format "%-8s %10s %8s %8s %8s %8s %8s" corner auto_zero start ramp rest hold nodes]
    dict for {corner figures} $predicted {
        say [format "%-8s %10.2f %8.2f %8.2f %8.2f %8.2f %8.2f%s" $corner {*}[lmap key {auto_zero start ramp rest hold nodes} {dict get $figures comparator_${key}_ua}] [crossing_mark $corner]]
    }

    # OUTPUT
    set into [dict get $options into]
    set stamp "# generated by heimap size (lib/heimap/cells/ppm.tcl, sampler.tcl, ramp.tcl, comparator.tcl, logic.tcl, init.tcl, bias.tcl, cscg.tcl) from [relative $path]"
    write_file [file join $into sizes.tcl] "$stamp\n$sizes\n"
    set fields {}
    dict for {corner figures} $predicted { lappend fields $corner [json_value $figures] }
    write_file [file join $into predicted.json] [json::write object specification [json::write string [relative $path]] corners [json::write object {*}$fields]]\n
    say "wrote [relative [file join $into sizes.tcl]] and [relative [file join $into predicted.json]]"
}

# NETLIST

proc heimap::command_netlist {arguments} {
    lassign [options $arguments [list into [file join $heimap::root build cells] sizes [file join $heimap::output sizes.tcl]]] options rest
    if {[llength $rest]} { fail "netlist takes no arguments but options" }
    set sizes [netlist::read_sizes [dict get $options sizes]]
    dict for {cell devices} $sizes {
        set path [file join [dict get $options into] $cell.spice]
        netlist::write $cell $devices $path [relative [dict get $options sizes]] schematic {} $sizes
        say "wrote [relative $path]"
    }
}

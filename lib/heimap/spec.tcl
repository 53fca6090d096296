namespace eval heimap::spec {
    # key, kind, and the test a value must pass
    variable keys {
        kit                ident    {$value eq "ihp-sg13g2"}
        update_rate_mhz    number   {$value > 0}
        vdd                number   {$value > 0}
        full_scale_ns      number   {$value > 0}
        window_ns          number   {$value > 0}
        c1_pf              number   {$value > 0}
        c2_pf              number   {$value > 0}
        gate_range         pair     {[lindex $value 0] < [lindex $value 1]}
        vref               number   {$value > 0}
        swing              number   {$value > 0}
        ibias_ua           number   {$value > 0}
        calibration_levels integer  {$value >= 2}
    }
    variable reasons {
        kit                "is not a kit on this machine; heimap sizes for ihp-sg13g2 only"
        gate_range         "needs its low end below its high end"
        calibration_levels "needs at least 2 levels"
    }

    # TIMING BUDGET
    # Edges of the phase controls in ns of the 200 ns cycle at 5 MHz: SW_RST
    # falls, SW_STT rises, SW_COMP rises, both fall, SW_INV rises and falls.
    # The phases keep their shares of the cycle at any rate.
    variable reference_cycle 200.0
    variable edges {auto_zero_end 20 start 22 compare 25 window_end 175 hold 185 hold_end 198}
    variable start_share [expr {[dict get $edges compare] / $reference_cycle}]
    variable hold_share  [expr {([dict get $edges hold_end] - [dict get $edges hold]) / $reference_cycle}]
    # The ramp window holds the full scale and 40% more for the pedestal, the
    # spread of Iramp over the corners and the calibration's top at x = 1.05,
    # which is 140 ns for 100 ns at 5 MHz and 70 ns for 50 ns at 10 MHz.
    variable ramp_factor 1.4

    # HEADROOM
    # PM rises to VREF plus the swing, which S1 must still pass at the lowest supply.
    variable upper_headroom 0.1
}

# Reads a specification file: a Tcl dict, with whole-line comments.
proc heimap::spec::read {path} {
    if {![file isfile $path]} {
        heimap::fail "specification $path not found"
    }
    set lines {}
    foreach line [split [heimap::read_file $path] \n] {
        if {![string match #* [string trim $line]]} {
            lappend lines $line
        }
    }
    set text [join $lines \n]
    if {[catch {dict size $text}]} {
        heimap::fail "specification $path is not a Tcl dict of keys and values"
    }
    return [check $text $path]
}

proc heimap::spec::check {spec path} {
    variable keys
    variable reasons
    set known [lmap {key kind test} $keys {set key}]
    foreach key [dict keys $spec] {
        if {$key ni $known} {
            heimap::fail "specification $path: unknown key $key"
        }
    }
    foreach {key kind test} $keys {
        if {![dict exists $spec $key]} {
            heimap::fail "specification $path: missing key $key"
        }
        set value [dict get $spec $key]
        set good [switch -- $kind {
            ident   { regexp {^[A-Za-z][\w.+-]*$} $value }
            number  { heimap::is_number $value }
            integer { string is entier -strict $value }
            pair    { expr {[string is list $value] && [llength $value] == 2 &&
                            [heimap::is_number [lindex $value 0]] && [heimap::is_number [lindex $value 1]]} }
        }]
        if {!$good} {
            set wanted [dict get {ident "a name" number "a number" integer "a whole number" pair "two numbers"} $kind]
            heimap::fail "specification $path: $key is '$value', not $wanted"
        }
        if {![expr $test]} {
            set why [expr {[dict exists $reasons $key] ? [dict get $reasons $key] : "must be positive"}]
            heimap::fail "specification $path: $key '$value' $why"
        }
    }
    timing $spec
    headroom $spec
    return $spec
}

# The phase edges at the specification's update rate in seconds, with the
# cycle's end as cycle
proc heimap::spec::phases {spec} {
    variable reference_cycle
    variable edges
    set cycle [expr {1e-6 / [dict get $spec update_rate_mhz]}]
    set times [dict map {name time} $edges { expr {$time / $reference_cycle * $cycle} }]
    dict set times cycle $cycle
    return $times
}

# FEASIBILITY

# Auto-zero with the start, the ramp window, the sample and the hold must
# fit one cycle at the update rate.
proc heimap::spec::timing {spec} {
    variable start_share
    variable hold_share
    variable ramp_factor
    set rate [dict get $spec update_rate_mhz]
    set full_scale [dict get $spec full_scale_ns]
    set window [dict get $spec window_ns]
    set cycle [expr {1000.0 / $rate}]
    set room [expr {(1.0 - $start_share - $hold_share) * $cycle}]
    set need [expr {$ramp_factor * $full_scale + $window}]
    if {$need > $room + 1e-9} {
        heimap::fail [format "specification: full_scale_ns %s and window_ns %s need %s ns for the ramp window and the sample, more than the %s ns that update_rate_mhz %s leaves between auto-zero and hold" \
            $full_scale $window [heimap::format_number $need] [heimap::format_number $room] $rate]
    }
}

# The lowest supply over a dict of corners
proc heimap::spec::lowest_supply {corners} {
    lindex [heimap::least [dict map {name corner} $corners { dict get $corner vdd }]] 1
}

# PM's highest level, VREF plus the swing, stays the headroom under the
# lowest supply, and PL's lowest level, VREF minus the swing, above VSS.
proc heimap::spec::headroom {spec} {
    variable upper_headroom
    set vref [dict get $spec vref]
    set swing [dict get $spec swing]
    set lowest [lowest_supply $heimap::corners::all]
    set top [expr {$vref + $swing}]
    if {$top > $lowest - $upper_headroom + 1e-9} {
        heimap::fail [format "specification: vref %s plus swing %s puts PM at %s V, less than %.0f mV under the lowest VDD of %s V" \
            $vref $swing [heimap::format_number $top] [expr {$upper_headroom * 1e3}] [heimap::format_number $lowest]]
    }
    set bottom [expr {$vref - $swing}]
    if {$bottom <= 1e-9} {
        heimap::fail [format "specification: vref %s minus swing %s puts PL at %s V, not above VSS" \
            $vref $swing [heimap::format_number $bottom]]
    }
}

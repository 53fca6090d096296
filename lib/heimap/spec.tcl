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
    return $spec
}

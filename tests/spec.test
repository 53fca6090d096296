source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# READING
test spec-1 {the default specification reads} -body {
    dict get [heimap::spec::read $default_spec] swing
} -result 0.2

test spec-2 {comments and spacing are allowed} -body {
    set path [makeFile "# comment\n  kit ihp-sg13g2\n[join [lrange [split [heimap::read_file $default_spec] \n] 2 end] \n]" spaced.tcl]
    dict get [heimap::spec::read $path] vref
} -result 0.75

# REFUSALS, EACH WITH ONE LINE AND NOTHING WRITTEN
set refusals {
    missing_key   {window_ns {}}                          {missing key window_ns}
    wrong_kind    {swing abc}                             {swing is 'abc', not a number}
    wrong_pair    {gate_range {0.15}}                     {gate_range is '0.15', not two numbers}
    reversed      {gate_range {0.70 0.15}}                {needs its low end below its high end}
    outside_top   {gate_range {0.15 1.5}}                 {lies outside the tables}
    outside_low   {gate_range {-0.1 0.7}}                 {lies outside the tables}
    made_up_kit   {kit nokit}                             {kit 'nokit' is not a kit on this machine}
    unknown_key   {sampler_speed 3}                       {unknown key sampler_speed}
    negative      {c2_pf -0.5}                            {c2_pf '-0.5' must be positive}
    fraction      {calibration_levels 7.5}                {calibration_levels is '7.5', not a whole number}
    other_supply  {vdd 1.8}                               {differs from the 1.2 V}
}
foreach {name changes expected} $refusals {
    test spec-refuse-$name "a specification with $name is refused before anything is written" -body {
        if {[lindex $changes 1] eq {}} {
            set text [regsub -line "^[lindex $changes 0]\\s.*$" [heimap::read_file $default_spec] {}]
            set path [makeFile $text $name.tcl]
        } else {
            set path [spec_with $name.tcl $changes]
        }
        set into [fresh_folder refused_$name]
        lassign [run_heimap size -into $into $path] status output errors
        list $status [llength [split $errors \n]] [string match *$expected* $errors] [file exists $into]
    } -result {1 1 1 0}
}

test spec-refuse-garbled {a garbled dict is refused} -body {
    set path [makeFile "kit ihp-sg13g2\nswing \{0.2\n" garbled.tcl]
    set into [fresh_folder refused_garbled]
    lassign [run_heimap size -into $into $path] status output errors
    list $status [string match "*not a Tcl dict*" $errors] [file exists $into]
} -result {1 1 0}

test spec-refuse-absent {a missing specification file is refused} -body {
    set into [fresh_folder refused_absent]
    lassign [run_heimap size -into $into [file join [configure -tmpdir] no_such_spec.tcl]] status output errors
    list $status [string match "*not found*" $errors] [file exists $into]
} -result {1 1 0}

cleanupTests

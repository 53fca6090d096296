source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# Sizes the default with some keys changed and returns {status line_count
# stderr written}, leaving no output folder behind
proc sized {name changes} {
    set into [fresh_folder $name]
    lassign [run_heimap size -into $into [spec_with $name.tcl $changes]] status output errors
    set written [file exists [file join $into sizes.tcl]]
    set touched [file exists $into]
    file delete -force $into
    list $status [llength [split $errors \n]] $errors [expr {$written ? "written" : $touched ? "touched" : "nothing"}]
}

proc default_with {changes} {
    set spec [heimap::spec::read $::default_spec]
    dict for {key value} $changes { dict set spec $key $value }
    return $spec
}

# TIMING BUDGET
test refusals-1.1 {full_scale_ns 300 at 5 MHz is refused with one line naming the keys} -body {
    sized full_scale_far {full_scale_ns 300}
} -result {1 1 {heimap: specification: full_scale_ns 300 and window_ns 5 need 425 ns for the ramp window and the sample, more than the 162 ns that update_rate_mhz 5 leaves between auto-zero and hold} nothing}

test refusals-1.2 {update_rate_mhz 50 at the default full scale is refused with one line naming the keys} -body {
    sized rate_far {update_rate_mhz 50}
} -result {1 1 {heimap: specification: full_scale_ns 100 and window_ns 5 need 145 ns for the ramp window and the sample, more than the 16.2 ns that update_rate_mhz 50 leaves between auto-zero and hold} nothing}

set budget_past {
    full_scale_past {full_scale_ns 112.2}                     {full_scale_ns 112.2 and window_ns 5 need 162.1 ns * 162 ns that update_rate_mhz 5 *}
    rate_past       {update_rate_mhz 5.59}                    {full_scale_ns 100 and window_ns 5 need 145 ns * 144.9 ns that update_rate_mhz 5.59 *}
    window_past     {window_ns 22.1}                          {full_scale_ns 100 and window_ns 22.1 need 162.1 ns * 162 ns that update_rate_mhz 5 *}
    fast_default    {update_rate_mhz 10}                      {full_scale_ns 100 and window_ns 5 need 145 ns * 81 ns that update_rate_mhz 10 *}
    fast_past       {update_rate_mhz 10 full_scale_ns 54.3}   {full_scale_ns 54.3 and window_ns 5 need 81.02 ns * 81 ns that update_rate_mhz 10 *}
}
foreach {name changes expected} $budget_past {
    test refusals-budget-$name "a timing budget just past the cycle ($changes) is refused with one line and nothing written" -body {
        lassign [sized $name $changes] status count errors written
        list $status $count [string match "heimap: specification: $expected" $errors] $written
    } -result {1 1 1 nothing}
}

# Just inside the rule the specification is read and sized. The sizing may
# still stop on an invariant, such as the timing invariant on the predicted
# pedestal, which is stricter than this rule at the default.
set budget_inside {
    full_scale_inside {full_scale_ns 112.1}
    rate_inside       {update_rate_mhz 5.58}
    fast_inside       {update_rate_mhz 10 full_scale_ns 54.2}
}
foreach {name changes} $budget_inside {
    test refusals-budget-$name "a timing budget just inside the cycle ($changes) passes the rule and goes on to the sizing" -body {
        lassign [sized $name $changes] status count errors written
        list [expr {$status in {0 3}}] [string match "*specification:*" $errors]
    } -result {1 0}
}

# The delay stages give at most about 17 ns at tt, so a window just inside the
# budget is refused by the PPM sizing at the command, and the rule is held
# on its own.
test refusals-budget-window_inside {a window just inside the budget (window_ns 21.9) passes the rule, checked at proc level} -body {
    heimap::spec::timing [default_with {window_ns 21.9}]
} -result {}

test refusals-1.3 {at 10 MHz a full scale just inside the budget passes the rule, checked at proc level} -body {
    heimap::spec::timing [default_with {update_rate_mhz 10 full_scale_ns 54.2}]
} -result {}

test refusals-1.4 {the budget rule without the update rate fails} -body {
    heimap::spec::timing [dict remove [default_with {}] update_rate_mhz]
} -returnCodes error -match glob -result {*update_rate_mhz*}

test refusals-1.5 {the budget rule on a full scale that is no number fails} -body {
    heimap::spec::timing [default_with {full_scale_ns long}]
} -returnCodes error -match glob -result {*non-numeric*}

# UPPER HEADROOM
test refusals-2.1 {vref 1.1 is refused with one line naming vref and swing} -body {
    sized vref_far {vref 1.1}
} -result {1 1 {heimap: specification: vref 1.1 plus swing 0.2 puts PM at 1.3 V, less than 100 mV under the lowest VDD of 1.08 V} nothing}

test refusals-2.2 {swing 0.5 is refused on the upper headroom rule before the sizing can run away} -body {
    sized swing_far {swing 0.5}
} -result {1 1 {heimap: specification: vref 0.75 plus swing 0.5 puts PM at 1.25 V, less than 100 mV under the lowest VDD of 1.08 V} nothing}

set upper_past {
    vref_past  {vref 0.79}   {vref 0.79 plus swing 0.2 puts PM at 0.99 V, less than 100 mV under *}
    swing_past {swing 0.24}  {vref 0.75 plus swing 0.24 puts PM at 0.99 V, less than 100 mV under *}
}
foreach {name changes expected} $upper_past {
    test refusals-upper-$name "PM just past 100 mV under the lowest supply ($changes) is refused with one line and nothing written" -body {
        lassign [sized $name $changes] status count errors written
        list $status $count [string match "heimap: specification: $expected" $errors] $written
    } -result {1 1 1 nothing}
}

set upper_inside {
    vref_limit   {vref 0.78}
    swing_inside {swing 0.23}
}
foreach {name changes} $upper_inside {
    test refusals-upper-$name "PM at or just inside 100 mV under the lowest supply ($changes) is sized" -body {
        lassign [sized $name $changes] status count errors written
        list $status $errors $written
    } -result {0 {} written}
}

# swing 0.23 is sized wider switches for the lower PL, whose release stops
# the tool on the injection invariant. The headroom rule itself lets it pass.
test refusals-upper-swing_not_refused {swing 0.23 is not refused on the upper headroom rule} -body {
    lassign [sized swing_not_refused {swing 0.23}] status count errors written
    list [expr {$status != 1}] [string match "*puts PM*" $errors]
} -result {1 0}

test refusals-2.3 {the lowest supply is picked from unequal corners in both orders} -body {
    list [heimap::spec::lowest_supply {a {vdd 1.2} b {vdd 1.08}}] [heimap::spec::lowest_supply {b {vdd 1.08} a {vdd 1.2}}] \
        [heimap::spec::lowest_supply $heimap::corners::all]
} -result {1.08 1.08 1.08}

test refusals-2.4 {a corner without its supply fails} -body {
    heimap::spec::lowest_supply {a {vdd 1.2} b {temp 27}}
} -returnCodes error -match glob -result {*vdd*}

# LOWER HEADROOM
test refusals-3.1 {PL's lowest level just under VSS is refused with one line naming vref and swing} -body {
    sized bottom_past {vref 0.3 swing 0.31}
} -result {1 1 {heimap: specification: vref 0.3 minus swing 0.31 puts PL at -0.01 V, not above VSS} nothing}

test refusals-3.2 {PL's lowest level at VSS is refused} -body {
    lassign [sized bottom_limit {vref 0.3 swing 0.3}] status count errors written
    list $status $count [string match "heimap: specification: vref 0.3 minus swing 0.3 puts PL at 0 V, not above VSS" $errors] $written
} -result {1 1 1 nothing}

test refusals-3.3 {PL's lowest level just above VSS passes the rule at proc level, and the sizing stops on saturation} -body {
    set rule [heimap::spec::headroom [default_with {vref 0.3 swing 0.29}]]
    lassign [sized bottom_inside {vref 0.3 swing 0.29}] status count errors written
    set lines [split $errors \n]
    list $rule $status [expr {[llength $lines] > 0}] [llength [lsearch -all -inline -not -glob $lines {invariant saturation violated at *}]] $written
} -result {{} 3 1 0 nothing}

# WIDTH LIMITS
test refusals-4.1 {the source width is held at the width limit where the least reach per um cannot reach the target} -body {
    list [heimap::sampler::source_width 0.0] [heimap::sampler::source_width 0.0599] \
        [heimap::sampler::source_width 0.0601] [heimap::sampler::source_width 0.97]
} -result {20.0 20.0 19.97 1.24}

set runaways {
    gate_top  {gate_range {0.15 0.95}}
    swing     {vref 0.55 swing 0.43}
}
foreach {name changes} $runaways {
    test refusals-runaway-$name "a source that no width saturates ($changes) stops on the saturation invariant with status 3 and nothing written" -body {
        lassign [sized runaway_$name $changes] status count errors written
        set lines [split $errors \n]
        list $status [expr {$count > 0}] [llength [lsearch -all -inline -not -glob $lines {invariant saturation violated at *}]] $written
    } -result {3 1 0 nothing}
}

test refusals-4.2 {the source and the switches stay at or under the width limit where the top of the gate range leaves the source no headroom} -body {
    set sizes [heimap::sampler::size [default_with {gate_range {0.15 0.95}}]]
    list [dict get $sizes source w] [expr {[dict get $sizes s1_n w] <= $heimap::sampler::width_limit}]
} -result {20.00 1}

cleanupTests

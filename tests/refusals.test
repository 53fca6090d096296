source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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

cleanupTests

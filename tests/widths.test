source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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

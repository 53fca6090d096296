source [file join [file dirname [file normalize [info script]]] helpers.tcl]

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

cleanupTests

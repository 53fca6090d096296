source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# FIXTURES
set runner_cases [file join $project tests cases]

# Runs all.tcl on the fixture files and returns {status lines}
proc run_suite {args} {
    set command [list tclsh [file join $::project tests all.tcl] -testdir $::runner_cases \
        -misses [file join $::runner_cases runner_misses.txt] -into [file join $::scratch_root runs] -jobs 2]
    set status [catch {exec {*}$command {*}$args 2>@1} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    list $code [split $output \n]
}

proc closing {lines} {
    lsearch -all -inline -regexp $lines {^(listed miss|failed and not listed|\d+ passed, \d+ failed$)}
}

# COUNTS
test runner-1 {the counts of the files are summed} -body {
    lassign [run_suite -file runner_pass.test -file runner_unlisted.test] status lines
    list $status [lindex $lines end]
} -result {1 {3 passed, 1 failed}}

test runner-2 {each file's counts and wall time are printed when it finishes} -body {
    lassign [run_suite -file runner_pass.test] status lines
    list $status [llength [lsearch -all -regexp $lines {^runner_pass\.test: 2 passed, 0 failed, \d+\.\d s$}]]
} -result {0 1}

# KNOWN MISSES
test runner-3 {a listed miss is printed and does not fail the run} -body {
    lassign [run_suite -file runner_miss.test] status lines
    list $status [closing $lines]
} -result {0 {{listed miss: runner-miss-2, the fixture's listed miss} {1 passed, 1 failed}}}

test runner-4 {a listed test that passes is reported} -body {
    lassign [run_suite -file runner_pass.test -file runner_miss.test] status lines
    list $status [closing $lines]
} -result {0 {{listed miss: runner-miss-2, the fixture's listed miss} {listed miss that passed: runner-pass-2} {3 passed, 1 failed}}}

test runner-5 {a failure that is not listed fails the run} -body {
    lassign [run_suite -file runner_unlisted.test] status lines
    list $status [closing $lines]
} -result {1 {{failed and not listed: runner-unlisted-2} {1 passed, 1 failed}}}

# BROKEN FILES
test runner-6 {a file whose count line is missing fails} -body {
    lassign [run_suite -file runner_silent.test] status lines
    list $status [closing $lines]
} -result {1 {{failed and not listed: runner_silent.test (printed no counts)} {0 passed, 1 failed}}}

test runner-7 {a file whose process stops on an error fails} -body {
    lassign [run_suite -file runner_crash.test] status lines
    list $status [closing $lines]
} -result {1 {{failed and not listed: runner_crash.test (exit status 1, printed no counts)} {0 passed, 1 failed}}}

test runner-8 {all fixture files together, two at a time} -body {
    lassign [run_suite] status lines
    list $status [lindex $lines end] [llength [lsearch -all -regexp $lines {^runner_\w+\.test: \d+ passed, \d+ failed, }]]
} -result {1 {4 passed, 4 failed} 5}

# OPTIONS
test runner-9 {a pattern that matches no file is refused} -body {
    lassign [run_suite -file nothing.test] status lines
    list $status [lindex $lines end]
} -result [list 2 "all.tcl: no test file in $runner_cases matches nothing.test"]

test runner-10 {a count of jobs under one is refused} -body {
    lassign [run_suite -jobs 0] status lines
    list $status [lindex $lines end]
} -result {2 {all.tcl: -jobs takes a count of at least 1, not '0'}}

cleanupTests

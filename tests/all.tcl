package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 -verbose e
file mkdir [configure -tmpdir]

# Each file reports through tcltest's counters, and the closing line sums them.
set passed 0
set failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

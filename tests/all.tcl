package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $here] lib]
configure -testdir $here -tmpdir [file join [file dirname $here] build tests] -singleproc 1 -verbose e
file mkdir [configure -tmpdir]

# Known misses stay in the suite. A failure listed in misses.txt is printed
# and counted but does not fail the run, and a listed test that passes is
# reported so that its line can go.
set listed {}
foreach line [split [string trim [tcltest::viewFile misses.txt $here]] \n] {
    if {[string trim $line] ne "" && ![string match #* $line]} {
        regexp {^(\S+)\s+(.*)$} $line -> name reason
        dict set listed $name $reason
    }
}

# Each file reports through tcltest's counters, and the closing line sums them.
set passed 0
set failed 0
set failures {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::passed $numTests(Passed)
    incr ::failed $numTests(Failed)
}

# Each test's name is kept when tcltest's failure count rises under it
rename tcltest::test tcltest::plain_test
proc tcltest::test {name args} {
    set before $tcltest::numTests(Failed)
    uplevel 1 [list tcltest::plain_test $name {*}$args]
    if {$tcltest::numTests(Failed) > $before} { lappend ::failures $name }
}
rename ::test {}
namespace import tcltest::test
foreach file [lsort [glob -directory $here *.test]] {
    source $file
}

set unexpected [lmap name $failures {expr {[dict exists $listed $name] ? [continue] : $name}}]
dict for {name reason} $listed {
    if {$name in $failures} {
        puts "listed miss: $name, $reason"
    } else {
        puts "listed miss that passed: $name"
    }
}
if {[llength $unexpected]} { puts "failed and not listed: [join $unexpected {, }]" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]

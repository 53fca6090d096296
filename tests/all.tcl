package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set project [file dirname $here]
set usage "usage: tclsh tests/all.tcl ?-jobs N? ?-file PATTERN ...? ?-testdir DIR? ?-misses FILE? ?-into DIR?"

# A worker prints its results on lines that start with this marker, which the
# runner takes out of the file's output.
set marker ::all.tcl::

# WORKER

proc work {path folder} {
    global marker
    # tcltest reads its own flags from argv, and -file is one of them.
    set ::argv {}
    package require tcltest
    namespace import tcltest::*
    lappend ::auto_path [file join $::project lib]
    fconfigure stdout -buffering line

    set ::test_folder $folder
    configure -testdir [file dirname $path] -tmpdir [file join $folder tmp] -verbose e
    file mkdir [configure -tmpdir]

    proc tcltest::cleanupTestsHook {} {
        variable numTests
        puts "$::marker counts $numTests(Passed) $numTests(Failed)"
    }

    # Each test's name goes out as it passes or fails
    rename tcltest::test tcltest::plain_test
    proc tcltest::test {name args} {
        set passed $tcltest::numTests(Passed)
        set failed $tcltest::numTests(Failed)
        uplevel 1 [list tcltest::plain_test $name {*}$args]
        if {$tcltest::numTests(Failed) > $failed} {
            puts "$::marker failed $name"
        } elseif {$tcltest::numTests(Passed) > $passed} {
            puts "$::marker passed $name"
        }
    }
    rename ::test {}
    namespace import tcltest::test

    uplevel #0 [list source $path]
}

if {[lindex $argv 0] eq "-worker"} {
    if {[llength $argv] != 4 || [lindex $argv 2] ne "-folder"} {
        puts stderr "usage: tclsh tests/all.tcl -worker FILE -folder DIR"
        exit 2
    }
    work [lindex $argv 1] [lindex $argv 3]
    exit 0
}

# OPTIONS

proc refuse {message} {
    puts stderr "all.tcl: $message"
    exit 2
}

set testdir $here
set misses {}
set into [file join $project build tests]
set jobs {}
set patterns {}
set arguments $argv
while {[llength $arguments]} {
    set arguments [lassign $arguments flag]
    if {$flag ni {-jobs -file -testdir -misses -into}} { refuse "unknown option $flag\n$usage" }
    if {![llength $arguments]} { refuse "option $flag needs a value\n$usage" }
    set arguments [lassign $arguments value]
    switch -- $flag {
        -jobs    { set jobs $value }
        -file    { lappend patterns $value }
        -testdir { set testdir [file normalize $value] }
        -misses  { set misses [file normalize $value] }
        -into    { set into [file normalize $value] }
    }
}
if {$misses eq ""} { set misses [file join $testdir misses.txt] }

if {$jobs eq ""} {
    if {[catch {exec nproc} jobs]} { refuse "nproc did not give the number of cores: $jobs" }
}
if {![string is integer -strict $jobs] || $jobs < 1} { refuse "-jobs takes a count of at least 1, not '$jobs'" }

# FILES TO RUN

set files [lsort [glob -nocomplain -directory $testdir *.test]]
if {[llength $patterns]} {
    set chosen {}
    foreach pattern $patterns {
        set matched [lmap path $files {expr {[string match $pattern [file tail $path]] ? $path : [continue]}}]
        if {![llength $matched]} { refuse "no test file in $testdir matches $pattern" }
        foreach path $matched { if {$path ni $chosen} { lappend chosen $path } }
    }
    set files $chosen
}
if {![llength $files]} { refuse "no test file in $testdir" }

# KNOWN MISSES

# A failure listed in the misses file is printed and counted but does not
# fail the run, and a listed test that passes is reported so that its line
# can go.
if {[catch {open $misses} channel]} { refuse "cannot read the misses file: $channel" }
set listed {}
foreach line [split [string trim [read $channel]] \n] {
    if {[string trim $line] ne "" && ![string match #* $line]} {
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set listed $name $reason
    }
}
close $channel

# SCHEDULE

# The files that took longest last time start first, so that one long file
# does not start last on an otherwise idle machine.
proc last_seconds {path} {
    set record [file join $::into [file rootname [file tail $path]] seconds.txt]
    if {[catch {open $record} channel]} { return 1e9 }
    set seconds [string trim [read $channel]]
    close $channel
    expr {[string is double -strict $seconds] ? $seconds : 1e9}
}
set queue [lmap pair [lsort -real -decreasing -index 0 [lmap path $files {list [last_seconds $path] $path}]] {lindex $pair 1}]

set passed 0
set failed 0
set failures {}
set broken {}
set passes {}
set running 0
set finished 0

# RUN ONE FILE

proc launch {path} {
    global running
    set name [file tail $path]
    set folder [file join $::into [file rootname $name]]
    file delete -force $folder
    file mkdir $folder
    set started [clock milliseconds]
    set command [list [info nameofexecutable] [file join $::here all.tcl] -worker $path -folder $folder]
    if {[catch {open |[concat $command {2>@1}] r} channel]} {
        finish $name $folder $started "could not start: $channel" ""
        return
    }
    fconfigure $channel -blocking 0 -translation lf
    set ::output($name) ""
    fileevent $channel readable [list collect $name $folder $started $channel]
    incr running
}

proc collect {name folder started channel} {
    global running
    append ::output($name) [read $channel]
    if {![eof $channel]} return

    # Blocking again so that close waits for the process and returns its status
    fconfigure $channel -blocking 1
    set problem ""
    if {[catch {close $channel} message options]} {
        lassign [dict get $options -errorcode] kind pid code
        switch -- $kind {
            CHILDSTATUS { set problem "exit status $code" }
            CHILDKILLED { set problem "killed by $code" }
            default     { set problem "failed to run: $message" }
        }
    }
    incr running -1
    finish $name $folder $started $problem $::output($name)
    unset ::output($name)
    start_more
}

proc finish {name folder started problem output} {
    global marker
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set problems [expr {$problem eq "" ? {} : [list $problem]}]
    set counts {}
    set shown {}
    foreach line [split $output \n] {
        if {![string match "$marker *" $line]} {
            lappend shown $line
            continue
        }
        set words [string range $line [string length "$marker "] end]
        if {[regexp {^counts (\d+) (\d+)$} $words -> good bad]} {
            lappend counts $good $bad
        } elseif {[regexp {^failed (.+)$} $words -> test]} {
            lappend ::failures $test
        } elseif {[regexp {^passed (.+)$} $words -> test]} {
            lappend ::passes $test
        } else {
            lappend problems "unread line '$line'"
        }
    }

    # A file that prints no counts or stops on its own is one failure more
    set good 0
    set bad 0
    foreach {one two} $counts { incr good $one; incr bad $two }
    if {![llength $counts]} { lappend problems "printed no counts" }
    if {[llength $problems]} {
        incr bad
        lappend ::broken "$name ([join $problems {, }])"
    }
    incr ::passed $good
    incr ::failed $bad

    set text [string trim [join $shown \n] \n]
    if {$text ne ""} { puts $text }
    set line [format "%s: %d passed, %d failed, %.1f s" $name $good $bad $seconds]
    if {[llength $problems]} { append line ", [join $problems {, }]" }
    puts $line
    flush stdout

    set record [open [file join $folder seconds.txt] w]
    puts $record [format %.1f $seconds]
    close $record
    set log [open [file join $folder output.log] w]
    puts -nonewline $log $output
    close $log
    incr ::finished
}

proc start_more {} {
    global queue running jobs
    while {$running < $jobs && [llength $queue]} {
        set queue [lassign $queue path]
        launch $path
    }
    if {$::finished == [llength $::files]} { set ::done 1 }
}

# RUN

start_more
if {$finished < [llength $files]} { vwait done }

# CLOSING LINES

# Only named tests can be listed, so a broken file always fails the run.
set unexpected [lmap name $failures {expr {[dict exists $listed $name] ? [continue] : $name}}]
set unexpected [concat $unexpected $broken]
dict for {name reason} $listed {
    if {$name in $failures} {
        puts "listed miss: $name, $reason"
    } elseif {$name in $passes} {
        puts "listed miss that passed: $name"
    } elseif {![llength $patterns]} {
        puts "listed miss that did not run: $name"
    }
}
if {[llength $unexpected]} { puts "failed and not listed: [join $unexpected {, }]" }
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]

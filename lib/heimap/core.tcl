namespace eval heimap {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable output [file join $root build heimap]
    # Lines of an ngspice log that void its results
    variable spice_broken {^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|interrupted due to error|Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|Unable to open input file|could not find a valid modelname|failed!|no such vector|Warning from checkvalid|^\s*Too (few|many) parameters for subcircuit}
    # CPU seconds of the last ngspice run and of all runs in this process
    variable spice_seconds 0.0
    variable spice_total 0.0
    variable boltzmann 1.380649e-23
}

# ERRORS

# A refusal carries one line for the user and ends the command with status 1.
proc heimap::fail {message} {
    return -code error -errorcode {HEIMAP REFUSED} $message
}

# An invariant violation carries one line per violated invariant and ends with status 3.
proc heimap::violated {lines} {
    return -code error -errorcode {HEIMAP INVARIANT} [join $lines \n]
}

proc heimap::say {message} {
    puts stdout $message
    flush stdout
}

# NUMBERS

proc heimap::is_number {value} {
    expr {[string is double -strict $value] && ![string match -nocase *n* $value]}
}

proc heimap::format_number {value {digits 4}} {
    format %.${digits}g $value
}

# Smallest and largest entries of a dict of numbers, as {key value}
proc heimap::least {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq {} || $value < [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc heimap::greatest {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq {} || $value > [lindex $best 1]} {
            set best [list $key $value]
        }
    }
    return $best
}

proc heimap::ceiling {value step} {
    expr {ceil($value / $step - 1e-9) * $step}
}

# Bisection on a rising or falling function of one argument between two
# bounds that bracket the target
proc heimap::solve {function low high target {what value}} {
    set at_low [expr {[{*}$function $low] - $target}]
    set at_high [expr {[{*}$function $high] - $target}]
    if {$at_low * $at_high > 0} {
        fail "no $what between [format_number $low] and [format_number $high] reaches [format_number $target]"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        set at_middle [expr {[{*}$function $middle] - $target}]
        if {($at_middle < 0) == ($at_low < 0)} {
            set low $middle
            set at_low $at_middle
        } else {
            set high $middle
        }
        if {$high - $low < 1e-7} break
    }
    expr {($low + $high) / 2.0}
}

# DEVICES

# Fingers stay on the 10 nm grid, so the total width is rounded up to a whole
# number of equal fingers.
proc heimap::device {model w l {finger_limit 2.0}} {
    set fingers [expr {max(1, int(ceil($w / $finger_limit - 1e-9)))}]
    set finger [ceiling [expr {$w / $fingers}] 0.01]
    dict create model $model w [format %.2f [expr {$finger * $fingers}]] l [format %.2f $l] nf $fingers
}

# FILES

proc heimap::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc heimap::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc heimap::relative {path} {
    variable root
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} {
        return [string range $path [string length $root/] end]
    }
    return $path
}

# PDK

proc heimap::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) ihp-sg13g2]]} {
        fail "PDK_ROOT does not hold ihp-sg13g2"
    }
    return $::env(PDK_ROOT)
}

# ngspice reads the kit's start-up file from the deck's folder. One thread per
# run is set there too, because ngspice otherwise spreads PSP over every core,
# and the KLU solver, which a noise analysis must turn off again.
proc heimap::spice_folder {folder} {
    file mkdir $folder
    set kit [read_file [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit]]
    write_file [file join $folder .spiceinit] "set num_threads=1\n$kit\noption klu\n"
    return $folder
}

proc heimap::spice_errors {text} {
    variable spice_broken
    set lines {}
    foreach line [split $text \n] {
        if {[regexp $spice_broken $line]} { lappend lines [string trim $line] }
    }
    return $lines
}

# CPU time of the children from the shell's times report
proc heimap::child_seconds {path} {
    if {![file isfile $path]} { fail "no CPU account [relative $path]" }
    set lines [split [string trim [read_file $path]] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([\d.]+)s (\d+)m([\d.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        fail "cannot read the CPU account [relative $path]"
    }
    expr {60 * $um + $us + 60 * $sm + $ss}
}

# Runs a deck from its own folder and returns the log. ngspice's own rusage
# reports elapsed time in this build, so the CPU time is taken from the
# shell's account of its child instead.
proc heimap::run_spice {folder deck} {
    finish_spice [start_spice $folder $deck]
}

# Starts a deck in the background. Decks started together run at once, one
# ngspice each, and each is read back by finish_spice.
proc heimap::start_spice {folder deck} {
    set ::env(PDK) ihp-sg13g2
    set name [file rootname [file tail $deck]]
    set log [file join $folder $name.log]
    set account [file join $folder $name.cpu]
    file delete $log $account
    set script {cd "$1" || exit 97; ngspice -b "$2" > "$3" 2>&1; status=$?; times > "$4"; exit $status}
    set channel [open |[list bash -c $script heimap $folder [file tail $deck] $log $account 2>@1] r]
    dict create channel $channel deck $deck log $log account $account
}

proc heimap::finish_spice {run} {
    variable spice_seconds
    variable spice_total
    set channel [dict get $run channel]
    set deck [dict get $run deck]
    set log [dict get $run log]
    set message [read $channel]
    set status [catch {close $channel} closing]
    if {$status} { append message $closing }
    if {![file isfile $log]} {
        fail "ngspice wrote no log for [relative $deck]: [lindex [split $message \n] 0]"
    }
    set text [read_file $log]
    set errors [spice_errors $text]
    if {[llength $errors]} {
        fail "ngspice failed on [relative $deck]: [lindex $errors 0]"
    }
    if {$status} {
        fail "ngspice stopped on [relative $deck]: [lindex [split [string trim $message] \n] 0]"
    }
    set spice_seconds [child_seconds [dict get $run account]]
    set spice_total [expr {$spice_total + $spice_seconds}]
    return $text
}

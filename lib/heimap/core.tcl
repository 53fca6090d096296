namespace eval heimap {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable output [file join $root build heimap]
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
# run is set there too, because ngspice otherwise spreads PSP over every core.
proc heimap::spice_folder {folder} {
    file mkdir $folder
    set kit [read_file [file join [pdk_root] ihp-sg13g2 libs.tech ngspice .spiceinit]]
    write_file [file join $folder .spiceinit] "set num_threads=1\n$kit"
    return $folder
}

proc heimap::run_spice {folder deck} {
    set ::env(PDK) ihp-sg13g2
    set log [file join $folder [file rootname [file tail $deck]].log]
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b [file tail $deck] >& $log} message]
    cd $here
    set text [read_file $log]
    if {$status || [regexp -line {^(Error|ERROR|Fatal).*$|Timestep too small.*$|simulation\(s\) aborted} $text line]} {
        if {![info exists line]} { set line [lindex [split [string trim $message] \n] 0] }
        fail "ngspice failed on [relative $deck]: $line"
    }
    return $text
}

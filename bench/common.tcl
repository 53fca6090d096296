lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require heimap
package require json

namespace eval bench {
    variable root $heimap::root
    variable predicted [file join $heimap::output predicted.json]
    variable cpu 0.0
    # ngspice 45 refuses a noise analysis under KLU, which the header sets,
    # so each noise deck turns the sparse solver back on just before it. A
    # deck that keeps the sparse solver throughout puts the card after the
    # header, since ngspice takes the last options card.
    variable noise_solver "option sparse"
    variable sparse_card ".options sparse"
}

# RUN SETTINGS

# What signoff passes to a command bench, as a dict keyed by the lower-case
# name without its SIGNOFF_ prefix
proc bench::settings {} {
    set found [dict create]
    foreach name {corner process dir header netlist vdd temp} {
        set key SIGNOFF_[string toupper $name]
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            heimap::fail "$key is not set; run this bench through signoff"
        }
        dict set found $name $::env($key)
    }
    foreach name {header netlist} {
        if {![file isfile [dict get $found $name]]} {
            heimap::fail "[string toupper $name] file [dict get $found $name] not found"
        }
    }
    if {![file isdirectory [dict get $found dir]]} {
        heimap::fail "run folder [dict get $found dir] not found"
    }
    foreach name {vdd temp} {
        if {![heimap::is_number [dict get $found $name]]} {
            heimap::fail "SIGNOFF_[string toupper $name] is '[dict get $found $name]', not a number"
        }
    }
    return $found
}

# The row's rate_mhz, else the update rate of the specification
proc bench::rate {spec} {
    if {![info exists ::env(SIGNOFF_RATE_MHZ)]} { return [dict get $spec update_rate_mhz] }
    set rate $::env(SIGNOFF_RATE_MHZ)
    if {![heimap::is_number $rate] || $rate <= 0} {
        heimap::fail "SIGNOFF_RATE_MHZ is '$rate', not a positive number"
    }
    return $rate
}

# PREDICTION

# The whole of predicted.json as a dict
proc bench::read_prediction {path} {
    if {![file isfile $path]} {
        heimap::fail "prediction [heimap::relative $path] not found; run heimap size"
    }
    if {[catch {json::json2dict [heimap::read_file $path]} whole]} {
        heimap::fail "prediction [heimap::relative $path] is not JSON: [lindex [split $whole \n] 0]"
    }
    return $whole
}

# One corner's figures from predicted.json, with the keys that the bench needs
proc bench::prediction {path corner keys} {
    set whole [read_prediction $path]
    if {[catch {dict exists $whole corners $corner} present] || !$present} {
        heimap::fail "prediction [heimap::relative $path] holds no corner $corner"
    }
    set figures [dict get $whole corners $corner]
    foreach key $keys {
        if {[catch {dict get $figures $key} value] || ![heimap::is_number $value]} {
            heimap::fail "prediction [heimap::relative $path] gives no number $key at $corner"
        }
    }
    return $figures
}

# The corners of predicted.json that have the run's process, temperature and
# supply. A row's own conditions move a signed corner onto a crossing, whose
# prediction is held under the crossing's name.
proc bench::matching_corners {path settings} {
    set whole [read_prediction $path]
    if {[catch {dict get $whole corners} corners]} {
        heimap::fail "prediction [heimap::relative $path] holds no corners"
    }
    set found {}
    dict for {name figures} $corners {
        if {[catch {
            set same [expr {[dict get $figures process] eq [dict get $settings process] &&
                            abs([dict get $figures temp] - [dict get $settings temp]) < 1e-6 &&
                            abs([dict get $figures vdd] - [dict get $settings vdd]) < 1e-6}]
        }]} {
            heimap::fail "prediction [heimap::relative $path] gives corner $name no process, temp and vdd"
        }
        if {$same} { lappend found $name }
    }
    return $found
}

# The one corner of predicted.json with the run's conditions
proc bench::predicted_corner {path settings} {
    set found [matching_corners $path $settings]
    if {[llength $found] != 1} {
        heimap::fail "prediction [heimap::relative $path] has [llength $found] corners at [dict get $settings process], [dict get $settings temp] C and [dict get $settings vdd] V, not one"
    }
    lindex $found 0
}

# The specification that predicted.json was sized from
proc bench::specification {path} {
    set whole [read_prediction $path]
    if {[catch {dict get $whole specification} name]} {
        heimap::fail "prediction [heimap::relative $path] names no specification"
    }
    variable root
    heimap::spec::read [file join $root $name]
}

# |measured / predicted - 1| in percent
proc bench::error_pct {measured predicted} {
    foreach value [list $measured $predicted] {
        if {![heimap::is_number $value]} { heimap::fail "cannot compare '$measured' with '$predicted'" }
    }
    if {$predicted == 0} { heimap::fail "the prediction is zero, so no relative error exists" }
    expr {abs($measured / double($predicted) - 1.0) * 100.0}
}

# NETLIST

# Cards of one subcircuit, continuation lines joined and comments dropped
proc bench::subcircuit {text cell} {
    set text [regsub -all {\n\+} [string map {\r ""} $text] " "]
    set inside 0
    set found 0
    set cards {}
    foreach line [split $text \n] {
        set line [string trim [regsub {(\s\$|;).*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {[string equal -nocase [lindex $words 1] $cell]} {
                set inside 1
                incr found
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {$inside} { lappend cards $words }
    }
    if {$found != 1} {
        heimap::fail "the netlist defines subcircuit $cell $found times, not once"
    }
    return $cards
}

# The one kit MOS instance of the cell whose gate is on the port, or on a
# piece of its net (PORT__n after an "rc" extraction), as {instance model}
proc bench::gate_device {text cell port} {
    set found {}
    foreach words [subcircuit $text $cell] {
        if {![string match -nocase x* [lindex $words 0]]} continue
        set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set model [lindex $plain end]
        if {![regexp -nocase {^sg13_(lv|hv)_[np]mos$} $model]} continue
        set gate [lindex $plain 1]
        if {[on_net $gate $port]} {
            lappend found [list [lindex $words 0] [string tolower $model]]
        }
    }
    if {![llength $found]} {
        heimap::fail "found no MOS device with the gate on $port in $cell, where one was expected"
    }
    if {[llength $found] > 1} {
        set names [lmap device $found {lindex $device 0}]
        heimap::fail "found [llength $found] MOS devices with the gate on $port in $cell ([join $names {, }]), where one was expected"
    }
    lindex $found 0
}

# Whether a node is the port's net or a piece of it after an "rc" extraction
proc bench::on_net {node port} {
    regexp -nocase "^[regsub -all {\W} $port {\\&}](__\\S+)?\$" $node
}

# The one MIM capacitor of the cell with its top plate on one net and its
# bottom plate on the other, as {instance top bottom}
proc bench::plate_device {text cell top bottom} {
    set found {}
    foreach words [subcircuit $text $cell] {
        if {![string match -nocase x* [lindex $words 0]]} continue
        set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        if {[llength $plain] != 3 || ![string equal -nocase [lindex $plain end] cap_cmim]} continue
        if {[on_net [lindex $plain 0] $top] && [on_net [lindex $plain 1] $bottom]} {
            lappend found [list [lindex $words 0] {*}[lrange $plain 0 1]]
        }
    }
    if {[llength $found] != 1} {
        heimap::fail "found [llength $found] MIM capacitors from $top to $bottom in $cell, where one was expected"
    }
    lindex $found 0
}

# The voltage across the dielectric of a kit MIM of xdut. The kit's cap_cmim
# puts its series resistor between PLUS and its inner node 1. A plate node
# that is the port itself is named as the fixture's outer node.
proc bench::plate_voltage {device outer} {
    lassign $device instance top bottom
    set minus [expr {[dict exists $outer [string tolower $bottom]] ?
        [dict get $outer [string tolower $bottom]] : "xdut.[string tolower $bottom]"}]
    return "v(xdut.[string tolower $instance].1,$minus)"
}

# ngspice's path to the model instance inside a kit device of xdut
proc bench::model_path {device} {
    lassign $device instance model
    return "n.xdut.[string tolower $instance].n$model"
}

# NGSPICE

proc bench::deck {settings title lines} {
    set head [list "* $title" \
        ".include \"[dict get $settings header]\"" \
        ".include \"[dict get $settings netlist]\""]
    return [join [concat $head $lines [list .end]] \n]\n
}

proc bench::run_spice {folder name text} {
    variable cpu
    set deck [file join $folder $name.sp]
    heimap::write_file $deck $text
    set output [heimap::run_spice $folder $deck]
    set cpu [expr {$cpu + $heimap::spice_seconds}]
    return $output
}

# The last value of each named 'name = number' line of a log
proc bench::values {text names} {
    set found [dict create]
    foreach name $names {
        set pattern "^\\s*[regsub -all {\W} $name {\\&}]\\s*=\\s*(\\S+)\\s*$"
        set lines [regexp -all -inline -line -nocase $pattern $text]
        if {![llength $lines]} { heimap::fail "ngspice printed no $name" }
        set value [lindex $lines end]
        if {![heimap::is_number $value]} { heimap::fail "ngspice printed $name = $value, not a number" }
        dict set found $name $value
    }
    return $found
}

# Rows of a file from wrdata with wr_singlescale and wr_vecnames: the header
# must name the scale and the vectors asked for, and every row must hold
# numbers only
proc bench::read_columns {path names {scale time}} {
    if {![file isfile $path]} { heimap::fail "ngspice wrote no [heimap::relative $path]" }
    set lines [split [string trim [heimap::read_file $path]] \n]
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string tolower $header] ne [string tolower [concat $scale $names]]} {
        heimap::fail "[heimap::relative $path] holds the columns '$header', not $scale $names"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [regexp -all -inline {\S+} $line]
        set good [expr {[llength $row] == [llength $header]}]
        foreach value $row {
            if {![heimap::is_number $value]} { set good 0 }
        }
        if {!$good} {
            heimap::fail "[heimap::relative $path] has a row that is not [llength $header] numbers: '[string range $line 0 80]'"
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} { heimap::fail "[heimap::relative $path] holds fewer than two rows" }
    return $rows
}

# Column value at a time, interpolated between the rows around it
proc bench::value_at {rows column time} {
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first || $time > $last} {
        heimap::fail "time $time lies outside the run ($first to $last)"
    }
    set before [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            set span [expr {[lindex $row 0] - [lindex $before 0]}]
            if {$span <= 0} { return [lindex $row $column] }
            set share [expr {($time - [lindex $before 0]) / $span}]
            return [expr {[lindex $before $column] + $share * ([lindex $row $column] - [lindex $before $column])}]
        }
        set before $row
    }
}

# PULSES

# Times at which a column crosses a level, interpolated, as {time rising}
proc bench::crossings {rows column level} {
    set found {}
    set before {}
    foreach row $rows {
        if {$before ne {}} {
            set low [lindex $before $column]
            set high [lindex $row $column]
            if {($low < $level) != ($high < $level)} {
                set share [expr {($level - $low) / double($high - $low)}]
                set time [expr {[lindex $before 0] + $share * ([lindex $row 0] - [lindex $before 0])}]
                lappend found [list $time [expr {$high >= $level}]]
            }
        }
        set before $row
    }
    return $found
}

# High pulses of a column as {start end}. A record must start and end low,
# so that no pulse is cut short by its ends.
proc bench::pulses {rows column level what} {
    if {[lindex $rows 0 $column] >= $level} { heimap::fail "$what is high at the start of the run" }
    if {[lindex $rows end $column] >= $level} { heimap::fail "$what is still high at the end of the run" }
    set pulses {}
    foreach {rise fall} [crossings $rows $column $level] {
        lappend pulses [list [lindex $rise 0] [lindex $fall 0]]
    }
    return $pulses
}

# The pulses that start inside a span of time
proc bench::pulses_in {pulses from to} {
    lmap pulse $pulses {
        expr {[lindex $pulse 0] >= $from && [lindex $pulse 0] < $to ? $pulse : [continue]}
    }
}

# OUTPUT

proc bench::figure {name value} {
    if {[heimap::is_number $value]} { set value [format %.6g $value] }
    puts stdout "$name = $value"
    flush stdout
}

# Runs a driver's body. A refusal prints one line, anything else its trace,
# and either way the exit status is 1.
proc bench::main {body} {
    variable cpu
    if {![catch {uplevel 1 $body} message options]} {
        figure cpu_seconds $cpu
        return 0
    }
    if {[lindex [dict get $options -errorcode] 1] eq "REFUSED"} {
        puts stderr "error: $message"
    } else {
        puts stderr "error: [dict get $options -errorinfo]"
    }
    return 1
}

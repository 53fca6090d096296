package require tcltest
namespace import -force tcltest::*
package require heimap

set project [file dirname [file dirname [file normalize [info script]]]]
set heimap_command [file join $project bin heimap]
set default_spec [file join $project specs cscg_5mhz.tcl]

# A test file run on its own makes its files under build/tests too, where
# tcltest would otherwise make them in the working directory.
set test_files [file join $project build tests]
if {[file normalize [configure -tmpdir]] ne $test_files} {
    file mkdir $test_files
    configure -tmpdir $test_files
}

# Runs bin/heimap and returns {status stdout stderr}
proc run_heimap {args} {
    set errors [file join $::project build scratch heimap_stderr.txt]
    file mkdir [file dirname $errors]
    set status [catch {exec tclsh $::heimap_command {*}$args 2> $errors} output options]
    set code 0
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} { set code 1 }
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    list $code $output [string trim [heimap::read_file $errors]]
}

# A copy of the default specification with some lines replaced
proc spec_with {name changes} {
    set text [heimap::read_file $::default_spec]
    foreach {key value} $changes {
        if {![regsub -line "^$key\\s.*$" $text [list $key $value] text]} {
            append text "\n[list $key $value]"
        }
    }
    makeFile $text $name
}

proc fresh_folder {name} {
    set folder [file join $::project build scratch $name]
    file delete -force $folder
    return $folder
}

# The default sizing, made once
proc default_sizing {} {
    if {![info exists ::default_sizing]} {
        set spec [heimap::spec::read $::default_spec]
        set ::default_sizing [list $spec [heimap::sampler::size $spec]]
    }
    return $::default_sizing
}

# A direct operating point of one 1 um device, for comparison with the tables
proc direct_op {corner device vgs vds l vsb} {
    set folder [heimap::spice_folder [file join $::project build scratch direct_op]]
    set process [heimap::corners::get $corner process]
    if {$device eq "sg13_lv_nmos"} {
        set bias "VD d 0 [expr {$vds + $vsb}]\nVG g 0 [expr {$vgs + $vsb}]\nVS s 0 $vsb"
        set name n.xm.nsg13_lv_nmos
    } else {
        set bias "VD d 0 [expr {-$vds - $vsb}]\nVG g 0 [expr {-$vgs - $vsb}]\nVS s 0 [expr {-$vsb}]"
        set name n.xm.nsg13_lv_pmos
    }
    heimap::write_file [file join $folder op.sp] "direct operating point
.lib cornerMOSlv.lib mos_$process
.temp [heimap::corners::get $corner temp]
XM d g s 0 $device w=1u l=${l}u
$bias
.control
op
print abs(@$name\[ids\]) abs(@$name\[gds\]) abs(@$name\[vdss\]) abs(@$name\[gm\]) abs(@$name\[cgg\]) abs(@$name\[vth\])
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder op.sp]]
    foreach quantity {ids gds vdss gm cgg vth} {
        regexp -line "^abs\\(@$name\\\[$quantity\\\]\\) = (\\S+)" $log -> value
        dict set found $quantity $value
    }
    return $found
}

proc within {value reference tolerance} {
    expr {abs($value / $reference - 1.0) <= $tolerance}
}


# The default sizing of every cell with the window of each corner, made once
proc default_cells {} {
    if {![info exists ::default_cells]} {
        lassign [default_sizing] spec sampler
        set ramp [heimap::ramp::size $spec $sampler]
        set windows [dict map {corner figures} [heimap::sampler::all_figures $spec $sampler] { dict get $figures dt_ns }]
        set comparator [heimap::comparator::size $spec $ramp $sampler $windows]
        set ppm [heimap::ppm::size $spec]
        set ::default_cells [dict create spec $spec cscg_sampler $sampler cscg_ramp $ramp cscg_comparator $comparator cscg_ppm $ppm windows $windows]
    }
    return $::default_cells
}

# A deck that includes the default cells' netlists, run in its own folder;
# returns the log
proc cell_deck {name corner text} {
    set cells [default_cells]
    set folder [heimap::spice_folder [file join $::project build scratch $name]]
    set includes {}
    foreach cell {cscg_sampler cscg_ramp cscg_comparator cscg_ppm} {
        heimap::netlist::write $cell [dict get $cells $cell] [file join $folder $cell.spice] test
        lappend includes ".include $cell.spice"
    }
    set c [heimap::corners::get $corner]
    heimap::write_file [file join $folder run.sp] "$name
.lib cornerMOSlv.lib mos_[dict get $c process]
.lib cornerCAP.lib cap_[dict get $c cap]
.temp [dict get $c temp]
[join $includes \n]
$text
.end
"
    heimap::run_spice $folder [file join $folder run.sp]
}

# The last value printed as 'name = value' in a log
proc printed {log name} {
    if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value]} { error "no $name in the log" }
    return $value
}

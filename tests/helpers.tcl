package require tcltest
namespace import -force tcltest::*

set project [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $project lib]
package require heimap

set heimap_command [file join $project bin heimap]
set default_spec [file join $project specs cscg_5mhz.tcl]

# RUN FOLDER
# all.tcl gives each test file its own run folder. A file run on its own with
# tclsh takes build/tests/NAME, the folder all.tcl would give it, since tcltest
# would otherwise make its files in the working directory.
if {![info exists test_folder]} {
    set test_folder [file join $project build tests [file rootname [file tail $argv0]]]
    configure -tmpdir [file join $test_folder tmp]
    file mkdir [configure -tmpdir]
}
set scratch_root [file join $test_folder scratch]
file mkdir $scratch_root

# Sizings run in this process take their release transients under the
# file's scratch root, where heimap size puts those of an output folder
# there, and not in the build/release that every file would share.
set heimap::release::folder [file join $scratch_root release]

# Runs bin/heimap and returns {status stdout stderr}
proc run_heimap {args} {
    set errors [file join $::scratch_root heimap_stderr.txt]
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
    set folder [file join $::scratch_root $name]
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
    set folder [heimap::spice_folder [file join $::scratch_root direct_op]]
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
        set init [heimap::init::size $spec [heimap::sampler::all_figures $spec $sampler]]
        set ::default_cells [dict create spec $spec cscg_sampler $sampler cscg_ramp $ramp cscg_comparator $comparator cscg_ppm $ppm \
            cscg_logic [heimap::logic::size $spec $sampler] cscg_init $init cscg_bias [heimap::bias::size $ramp] windows $windows]
    }
    return $::default_cells
}

# The stand-in of the whole cell with the tool's own cells, and a header at
# a corner, in a run folder. cycles.test and solver.test both use it, and
# each test file runs in its own tclsh, so it lives here.
proc standin {name corner} {
    set cells [default_cells]
    set folder [heimap::spice_folder [fresh_folder $name]]
    set text [heimap::read_file [file join $::project tests cases cscg_standin.spice]]
    foreach cell {cscg_sampler cscg_ramp cscg_comparator cscg_ppm} {
        set path [file join $folder $cell.spice]
        heimap::netlist::write $cell [dict get $cells $cell] $path test
        append text \n [heimap::read_file $path]
    }
    set netlist [file join $folder cscg.spice]
    heimap::write_file $netlist $text
    set c [heimap::corners::get $corner]
    set models [file join [heimap::pdk_root] ihp-sg13g2 libs.tech ngspice models]
    set header [file join $folder header.spice]
    heimap::write_file $header [join [list \
        ".lib [file join $models cornerMOSlv.lib] mos_[dict get $c process]" \
        ".lib [file join $models cornerCAP.lib] cap_[dict get $c cap]" \
        ".temp [dict get $c temp]" ".param vdd=[dict get $c vdd]"] \n]\n
    dict create dir $folder header $header netlist $netlist
}

# A deck that includes the default cells' netlists, run in its own folder;
# returns the log
proc cell_deck {name corner text} {
    set cells [default_cells]
    set folder [heimap::spice_folder [file join $::scratch_root $name]]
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

# A copy of the tt tables with one device's table edited, read in place of
# the committed ones until restore_tables
proc damaged_tables {name edit {device sg13_lv_nmos}} {
    set folder [fresh_folder damaged_$name]
    file mkdir $folder
    file copy [file join $::project tables tt] $folder
    set path [file join $folder tt $device.tsv]
    heimap::write_file $path [apply [list text $edit] [heimap::read_file $path]]
    set heimap::tables::folder $folder
    heimap::tables::forget
}

proc restore_tables {} {
    set heimap::tables::folder [file join $::project tables]
    heimap::tables::forget
}

# Thermal noise factor of a switch in a .noise run: a transmission gate of
# widths wn and wp (either may be 0) on 5 pF, with both ends at v, as the
# integrated noise times C over kT. The large capacitor keeps the devices'
# own capacitance under 0.1% of the total.
proc direct_noise_factor {corner wn wp v} {
    set folder [heimap::spice_folder [file join $::scratch_root direct_noise]]
    set c [heimap::corners::get $corner]
    set vdd [dict get $c vdd]
    set halves {}
    if {$wn > 0} { lappend halves "XN top vdd reference 0 sg13_lv_nmos w=${wn}u l=0.13u" }
    if {$wp > 0} { lappend halves "XP top 0 reference vdd sg13_lv_pmos w=${wp}u l=0.13u" }
    heimap::write_file [file join $folder run.sp] "switch noise on a capacitor
.lib cornerMOSlv.lib mos_[dict get $c process]
.temp [dict get $c temp]
[join $halves \n]
VDD vdd 0 $vdd
VREFERENCE reference 0 $v ac 1
CLOAD top 0 5p
.control
option sparse
noise v(top) vreference dec 20 1 100e9
setplot noise2
print onoise_total
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    set total [printed $log onoise_total]
    expr {$total * $total * 5e-12 / ($heimap::boltzmann * [heimap::corners::kelvin $corner])}
}

# Sizes the default with some keys changed and returns {status line_count
# stderr written}, leaving no output folder behind
proc sized {name changes} {
    set into [fresh_folder $name]
    lassign [run_heimap size -into $into [spec_with $name.tcl $changes]] status output errors
    set written [file exists [file join $into sizes.tcl]]
    set touched [file exists $into]
    file delete -force $into
    list $status [llength [split $errors \n]] $errors [expr {$written ? "written" : $touched ? "touched" : "nothing"}]
}

proc default_with {changes} {
    set spec [heimap::spec::read $::default_spec]
    dict for {key value} $changes { dict set spec $key $value }
    return $spec
}

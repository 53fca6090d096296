source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# AGAINST DIRECT OPERATING POINTS
test tables-1 {a grid point of the source agrees with a direct ngspice operating point within 1%} -body {
    set direct [direct_op tt sg13_lv_nmos 0.70 0.50 1.0 0]
    list [within [heimap::tables::lookup tt sg13_lv_nmos id_w 0.70 0.50 1.0 0] [dict get $direct ids] 0.01] \
         [within [heimap::tables::lookup tt sg13_lv_nmos vdss 0.70 0.50 1.0 0] [dict get $direct vdss] 0.01] \
         [within [expr {[heimap::tables::lookup tt sg13_lv_nmos gm_id 0.70 0.50 1.0 0] * [dict get $direct ids]}] [dict get $direct gm] 0.01] \
         [within [heimap::tables::lookup tt sg13_lv_nmos gds_w 0.70 0.50 1.0 0] [dict get $direct gds] 0.01]
} -result {1 1 1 1}

test tables-2 {between grid points the source's current stays within 1% in strong inversion} -body {
    set direct [direct_op ss sg13_lv_nmos 0.675 0.45 1.0 0]
    within [heimap::tables::lookup ss sg13_lv_nmos id_w 0.675 0.45 1.0 0] [dict get $direct ids] 0.01
} -result 1

# Below threshold the current bends between the 50 mV gate steps, and the
# logarithmic blend leaves about 1.6% there.
test tables-3 {between grid points below threshold the current stays within 2%} -body {
    set direct [direct_op tt sg13_lv_nmos 0.175 0.75 1.0 0]
    within [heimap::tables::lookup tt sg13_lv_nmos id_w 0.175 0.75 1.0 0] [dict get $direct ids] 0.02
} -result 1

test tables-4 {a switch PMOS with body bias agrees on conductance within 1%} -body {
    set direct [direct_op ff sg13_lv_pmos 0.75 0 0.13 0.45]
    within [heimap::tables::lookup ff sg13_lv_pmos gds_w 0.75 0 0.13 0.45] [dict get $direct gds] 0.01
} -result 1

# NOISE FACTOR AGAINST .NOISE
# Each half of S1 at tt, both ends at VREF. The NMOS is near threshold
# there, between the body rows of the tables.
test tables-12 {an NMOS switch reads a noise factor of 1.0 within 3% in .noise, and the tables agree within 1%} -body {
    set simulated [direct_noise_factor tt 1.0 0 0.75]
    list [within $simulated 1.0 0.03] \
         [within [heimap::tables::lookup tt sg13_lv_nmos noise_factor 0.45 0 0.13 0.75] $simulated 0.01]
} -result {1 1}

test tables-13 {a PMOS switch reads a noise factor of 1.85 within 3% in .noise, and the tables agree within 1%} -body {
    set simulated [direct_noise_factor tt 0 1.0 0.75]
    list [within $simulated 1.85 0.03] \
         [within [heimap::tables::lookup tt sg13_lv_pmos noise_factor 0.75 0 0.13 0.45] $simulated 0.01]
} -result {1 1}

test tables-14 {the noise factor is looked up at VDS = 0 and refused just above it} -body {
    list [heimap::is_number [heimap::tables::lookup tt sg13_lv_pmos noise_factor 0.75 0 0.13 0.45]] \
         [catch {heimap::tables::lookup tt sg13_lv_pmos noise_factor 0.75 0.001 0.13 0.45} message] $message
} -result {1 1 {the tables hold the noise factor at VDS = 0 only, not at 0.001 V}}

# OUTSIDE THE GRID
foreach {name arguments} {
    gate_high  {1.40 0.5 1.0 0}
    drain_low  {0.5 -0.01 1.0 0}
    short      {0.5 0.5 0.10 0}
    long       {0.5 0.5 4.5 0}
    body_high  {0.5 0.5 1.0 1.4}
} {
    test tables-outside-$name "a lookup outside the grid ($name) is an error" -body {
        heimap::tables::lookup tt sg13_lv_nmos id_w {*}$arguments
    } -returnCodes error -match glob -result {*lies outside the tables*}
}

test tables-5 {an unknown corner is an error} -body {
    heimap::tables::lookup nokit sg13_lv_nmos id_w 0.5 0.5 1.0 0
} -returnCodes error -match glob -result {unknown corner nokit*}

# DAMAGED TABLES
test tables-6 {a table with a garbled number is refused} -setup {
    damaged_tables garbled {regsub {\t3\.\d+e-05\t} $text "\tthree\t"}
} -body {
    heimap::tables::lookup tt sg13_lv_nmos id_w 0.5 0.5 1.0 0
} -cleanup restore_tables -returnCodes error -match glob -result {*'three' is not a number*}

test tables-7 {a table with rows missing is refused} -setup {
    damaged_tables truncated {join [lrange [split $text \n] 0 end-40] \n}
} -body {
    heimap::tables::lookup tt sg13_lv_nmos id_w 0.5 0.5 1.0 0
} -cleanup restore_tables -returnCodes error -match glob -result {*not a whole grid*}

test tables-8 {a missing table is refused} -setup {
    damaged_tables absent {set text}
    file delete [file join $heimap::tables::folder tt sg13_lv_nmos.tsv]
} -body {
    heimap::tables::lookup tt sg13_lv_nmos id_w 0.5 0.5 1.0 0
} -cleanup restore_tables -returnCodes error -match glob -result {*not found; run heimap tables*}

test tables-15 {a table without the noise factor column is refused} -setup {
    damaged_tables no_factor {regsub -all -line {\t[^\t]*$} $text ""} sg13_lv_pmos
} -body {
    heimap::tables::lookup tt sg13_lv_pmos noise_factor 0.75 0 0.13 0.45
} -cleanup restore_tables -returnCodes error -match glob -result {*has columns '* sid_w', not '* sid_w noise_factor'}

test tables-16 {a table with a garbled noise factor is refused} -setup {
    damaged_tables garbled_factor {regsub -line {\t1\.8946$} $text "\t1.8946x"} sg13_lv_pmos
} -body {
    heimap::tables::lookup tt sg13_lv_pmos noise_factor 0.75 0 0.13 0.45
} -cleanup restore_tables -returnCodes error -match glob -result {*'1.8946x' is not a number*}

# FINGER WIDTHS
# The kit's current per um falls with the finger width, so the comparator's
# 0.5 um restoring NMOS reads 12% high on the 1 um table alone.
test tables-17 {a 0.5 um NMOS of 0.13 um agrees with a direct operating point within 1% once its finger width counts} -body {
    set folder [heimap::spice_folder [fresh_folder narrow_op]]
    heimap::write_file [file join $folder op.sp] "narrow device
.lib cornerMOSlv.lib mos_tt
.temp 27
XM d g 0 0 sg13_lv_nmos w=0.5u l=0.13u
VD d 0 1.15
VG g 0 0.6
.control
op
print abs(@n.xm.nsg13_lv_nmos\[ids\])
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder op.sp]]
    regexp -line {^abs\(@n.xm.nsg13_lv_nmos\[ids\]\) = (\S+)} $log -> narrow
    list [within [heimap::tables::current tt sg13_lv_nmos 0.5 0.13 1 0.6 1.15] $narrow 0.01] \
         [within [expr {0.5 * [heimap::tables::lookup tt sg13_lv_nmos id_w 0.6 1.15 0.13 0]}] $narrow 0.08]
} -result {1 0}

test tables-18 {a finger wider than the width tables is an error} -body {
    heimap::tables::width_factor tt sg13_lv_nmos 6.0 0.6 0.6 0.13
} -returnCodes error -result {sg13_lv_nmos finger width 6.0 um lies outside the width tables (0.5 to 5.0 um)}

test tables-19 {a width table without its factor column is refused} -setup {
    damaged_tables width_column {regsub -all -line {\t[^\t]*$} $text ""} sg13_lv_nmos_width
} -body {
    heimap::tables::width_factor tt sg13_lv_nmos 0.5 0.6 0.6 0.13
} -cleanup restore_tables -returnCodes error -match glob -result {table */damaged_width_column/tt/sg13_lv_nmos_width.tsv has columns 'l w vgs vds', not 'l w vgs vds factor'}

# SUPPLY CHARGES OF THE PPM GENERATOR
test tables-20 {a garbled stage charge is refused} -setup {
    damaged_tables stage_garbled {regsub -line {^2\.0\t\S+$} $text "2.0\tmany"} stage_charge
} -body {
    heimap::tables::stage_charge tt 1.5
} -cleanup restore_tables -returnCodes error -match glob -result {table */damaged_stage_garbled/tt/stage_charge.tsv: 'many' is not a number}

test tables-21 {output gates without their charge are refused} -setup {
    damaged_tables output_bare {regsub -all -line {\t[^\t]*$} $text ""} output_gates
} -body {
    heimap::tables::output_charge tt
} -cleanup restore_tables -returnCodes error -match glob -result {table */damaged_output_bare/tt/output_gates.tsv has no column charge_fc}

test tables-22 {a delay stage's charge per cycle grows with its load} -body {
    set charges [lmap width {0.5 1.0 2.0 4.0 8.0} { heimap::tables::stage_charge tt $width }]
    expr {$charges eq [lsort -real $charges]}
} -result 1

# PASSIVES
test tables-9 {C2 at tt agrees with a hand calculation from the kit's area and edge terms} -body {
    # 1.5 fF/um2 times 18.2 um squared, plus 0.04 fF/um around the edge
    set hand [expr {1.5e-15 * 18.2 * 18.2 + 40e-18 * 4 * 18.2}]
    within [heimap::tables::mim tt 18.2 18.2] $hand 0.001
} -result 1

test tables-10 {the worst-case capacitor corner is 10% above typical} -body {
    format %.3f [expr {[heimap::tables::scalar ss cap_cmim carea_f_per_um2] / [heimap::tables::scalar tt cap_cmim carea_f_per_um2]}]
} -result 1.100

# REGENERATION
test tables-11 {the tt tables regenerate equal to the committed ones} -body {
    set into [fresh_folder regenerated]
    lassign [run_heimap tables -into $into tt] status output errors
    set same 1
    foreach file [glob -directory [file join $project tables tt] *.tsv] {
        if {[heimap::read_file $file] ne [heimap::read_file [file join $into tt [file tail $file]]]} { set same 0 }
    }
    list $status $same
} -result {0 1}

cleanupTests

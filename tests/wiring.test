source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc case {name} { file join $::project tests cases $name }

proc femtofarads {pairs} {
    lmap pair [lsort [dict keys $pairs]] { format "%s %.3f" $pair [expr {[dict get $pairs $pair] * 1e15}] }
}

set sampler_nets [heimap::netlist::nets cscg_sampler]

# EXTRACTED CAPACITANCE
test wiring-1 {pieces of a net count under the net, in either order, and a capacitor inside one net is left out} -body {
    femtofarads [heimap::wiring::from_extraction [case wiring_rc.spice] $sampler_nets]
} -result {{PL PM 1.500} {PM VSS 0.300} {PPM sd 0.250}}

test wiring-2 {a capacitor value that is no number fails} -body {
    heimap::wiring::from_extraction [case wiring_garbled.spice] $sampler_nets
} -returnCodes error -result {capacitor C1 has the value 0.5f5}

test wiring-3 {a capacitor onto a net that the cell does not hold fails} -body {
    heimap::wiring::from_extraction [case wiring_stranger.spice] $sampler_nets
} -returnCodes error -result {capacitor C1 reaches net a_100_200#, which the cell's netlist does not hold}

test wiring-4 {a missing extraction fails} -body {
    heimap::wiring::from_extraction [case absent.spice] $sampler_nets
} -returnCodes error -result {extracted netlist tests/cases/absent.spice not found}

test wiring-5 {an extraction without capacitors fails} -body {
    heimap::wiring::from_extraction [case schematic.spice] $sampler_nets
} -returnCodes error -result {extracted netlist tests/cases/schematic.spice holds no capacitor}

# TABLE
test wiring-6 {a written table reads back the same pairs} -body {
    set pairs [heimap::wiring::from_extraction [case wiring_rc.spice] $sampler_nets]
    set path [file join [fresh_folder wiring_table] cscg_sampler.tsv]
    heimap::wiring::write_table cscg_sampler $pairs $path test
    femtofarads [heimap::wiring::table cscg_sampler $path]
} -result {{PL PM 1.500} {PM VSS 0.300} {PPM sd 0.250}}

test wiring-7 {a table line of two fields fails} -body {
    heimap::wiring::table cscg_sampler [case wiring_bad_line.tsv]
} -returnCodes error -result "cannot read the wiring line \"PL\t0.2\" of tests/cases/wiring_bad_line.tsv"

test wiring-8 {a missing table fails and says how to make it} -body {
    heimap::wiring::table cscg_sampler [case absent.tsv]
} -returnCodes error -result {no wiring table tests/cases/absent.tsv; run make wiring}

test wiring-9 {a table without its header fails} -body {
    heimap::wiring::table cscg_sampler [makeFile "PL\tPM\t1.5\n" headless.tsv]
} -cleanup { removeFile headless.tsv } -returnCodes error -match glob -result {wiring table * has no header first, second, femtofarad}

test wiring-10 {the committed table of the sampler reads and holds the plate pair} -body {
    set pairs [heimap::wiring::table cscg_sampler]
    expr {[dict exists $pairs {PL PM}] && [dict get $pairs {PL PM}] > 0}
} -result 1

test wiring-10.1 {a net's wiring sums its pairs on either side} -body {
    set pairs [heimap::wiring::from_extraction [case wiring_rc.spice] $sampler_nets]
    set path [file join [fresh_folder wiring_on] cscg_sampler.tsv]
    heimap::wiring::write_table cscg_sampler $pairs $path test
    lmap net {PM PL sd} { format %.3f [expr {[heimap::wiring::on cscg_sampler $net $path] * 1e15}] }
} -result {1.800 1.500 0.250}

test wiring-10.2 {a net that the table does not hold fails} -body {
    set pairs [heimap::wiring::from_extraction [case wiring_rc.spice] $sampler_nets]
    set path [file join [fresh_folder wiring_on_absent] cscg_sampler.tsv]
    heimap::wiring::write_table cscg_sampler $pairs $path test
    heimap::wiring::on cscg_sampler PR $path
} -returnCodes error -result {the wiring table of cscg_sampler holds no pair on PR}

# The Metal4 shields lie under 356.1 um2 of C2's and 147.8 um2 of C1's bottom
# plate, and Metal5 over Metal4 gives 67 aF/um2 before its edges, 33.8 fF.
test wiring-10.3 {PM's wiring to VSS in the whole cell's table is the shields' area capacitance and a little more for their edges} -body {
    set ratio [expr {[dict get [heimap::wiring::table cscg] {VSS pm}] / 33.8e-15}]
    list [expr {$ratio > 1.0 && $ratio < 1.4}] [expr {[dict get [heimap::wiring::table cscg] {VSS pm}] > 0.6 * [heimap::wiring::on cscg pm]}]
} -result {1 1}

# COMMAND
test wiring-11 {heimap wiring refuses a cell that it does not know} -body {
    lassign [run_heimap wiring -into [fresh_folder wiring_command] nocell [case wiring_rc.spice]] status output errors
    list $status $errors [file exists [file join $scratch_root wiring_command]]
} -result {1 {heimap: unknown cell nocell} 0}

# The command reads the sizes to tell a cell's instances from its devices,
# so the test gives it the default sizes rather than a build's.
test wiring-12 {heimap wiring writes the table of an extraction} -body {
    set into [fresh_folder wiring_command]
    set sizes [file join $into sizes.tcl]
    heimap::write_file $sizes "# default sizes\n[dict remove [default_cells] spec windows]\n"
    lassign [run_heimap wiring -into $into -sizes $sizes cscg_sampler [case wiring_rc.spice]] status output
    list $status $output [femtofarads [heimap::wiring::table cscg_sampler [file join $into cscg_sampler.tsv]]]
} -result [list 0 "wrote [heimap::relative [file join $scratch_root wiring_command cscg_sampler.tsv]]: 3 pairs of nets, 2.05 fF in all" {{PL PM 1.500} {PM VSS 0.300} {PPM sd 0.250}}]

# DRAWN DEVICES
proc drawn_cards {cell name} {
    lassign [default_sizing] spec sizes
    heimap::netlist::drawn_instances $cell $name [dict get [heimap::layout::netlist_nodes $cell] $name] [dict get $sizes $name]
}

# S1's NMOS is 4.41 um in three fingers. The outer strips are 0.34 um across
# and the shared ones 0.19 um, so 1.47 um fingers have 0.4998 and 0.2793 pm2.
# The column carries PM up to C2 on its odd strips, so VREF takes the even ones.
test wiring-13 {an odd-fingered switch is drawn as one device per finger with the strip areas of the layout} -body {
    drawn_cards cscg_sampler s1_n
} -result {{XS1_N_0 VREF S1 PM VSS sg13_lv_nmos w=1.47u l=0.13u ad=0.4998p pd=3.62u as=0.2793p ps=1.85u pre_layout=0} {XS1_N_1 VREF S1 PM VSS sg13_lv_nmos w=1.47u l=0.13u ad=0.2793p pd=1.85u as=0.2793p ps=1.85u pre_layout=0} {XS1_N_2 VREF S1 PM VSS sg13_lv_nmos w=1.47u l=0.13u ad=0.2793p pd=1.85u as=0.4998p ps=3.62u pre_layout=0}}

# The layout puts PL on S2's outer strips, and sd on the steering PMOS's
# outer strips because that column carries PL up to C2.
test wiring-14 {an even-fingered switch puts the net of the layout's even strips on the outer strips} -body {
    list [lmap card [drawn_cards cscg_sampler s2_n] { lrange $card 1 3 }] \
         [lmap card [drawn_cards cscg_sampler steer_p] { lrange $card 1 3 }] \
         [lindex [drawn_cards cscg_sampler s2_n] 0 8]
} -result {{{PL S2 VREF} {PL S2 VREF}} {{sd ppm_b PL} {sd ppm_b PL} {sd ppm_b PL} {sd ppm_b PL} {sd ppm_b PL}} ad=0.68p}

test wiring-15 {the drawn cell holds the schematic's widths, and its wiring inside the subcircuit} -body {
    lassign [default_sizing] spec sizes
    set path [file join [fresh_folder wiring_drawn] cscg_sampler.spice]
    set pairs [heimap::wiring::from_extraction [case wiring_rc.spice] $sampler_nets]
    heimap::netlist::write cscg_sampler $sizes $path test drawn [heimap::wiring::cards $pairs]
    set text [heimap::read_file $path]
    set width 0.0
    foreach {-> w} [regexp -all -inline -line {^XS1_P_\d .* w=([\d.]+)u} $text] { set width [expr {$width + $w}] }
    list [format %.2f $width] [dict get $sizes s1_p w] [regexp -all -line {^CWIRE\d+ } $text] \
         [regexp -line {^CWIRE\d+ PL PM 1.5000e-15$} $text] [string match CWIRE* [lindex [split [string trim $text] \n] end-1]] \
         [regexp -all -line {^X.* pre_layout=0$} $text]
} -result {4.41 4.41 3 1 1 31}

test wiring-16 {a device that the cell does not hold has no strips} -body {
    heimap::layout::strip_nets cscg_sampler nodevice
} -returnCodes error -result {cell cscg_sampler has no device nodevice}

cleanupTests

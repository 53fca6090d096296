source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench levers.tcl]

proc case_cell {name} {
    levers::parse [heimap::read_file [file join $::project tests cases $name]] cscg
}

# Cards of a cell as netlist lines, for comparison by eye
proc card_lines {cell} {
    lrange [split [string trim [levers::text $cell test]] \n] 2 end-1
}

# READING
test levers-1.1 {the hand-written RC cell reads into its ports and cards} -body {
    set cell [case_cell levers_rc.spice]
    list [dict get $cell ports] [levers::count $cell resistor] [levers::count $cell capacitor] \
        [levers::count $cell mos] [levers::nodes $cell]
} -result {{IN OUT VDD VSS} 7 5 2 12}

test levers-1.2 {a written cell reads back unchanged} -body {
    set cell [case_cell levers_rc.spice]
    expr {[levers::parse [levers::text $cell again] cscg] eq $cell}
} -result 1

test levers-1.3 {a MOS card short of a node fails} -body {
    case_cell levers_garbled.spice
} -returnCodes error -result {the sg13_lv_pmos card 'X2 OUT__a1 IN VDD sg13_lv_pmos w=2u l=0.13u' holds 3 nodes, not 4}

test levers-1.4 {a resistor without a value fails} -body {
    levers::card {R4 a b}
} -returnCodes error -result {cannot read the resistor card 'R4 a b'}

test levers-1.5 {a capacitor whose value is no number fails} -body {
    levers::card {C4 a b big}
} -returnCodes error -result {cannot read the capacitor card 'C4 a b big'}

test levers-1.6 {a device parameter without its value fails} -body {
    levers::card {X4 d g s b sg13_lv_nmos w=1u l}
} -returnCodes error -result {cannot read the parameters of the device card 'X4 d g s b sg13_lv_nmos w=1u l'}

test levers-1.7 {a device of another model fails} -body {
    levers::card {X4 a b rppd w=0.5u l=2u}
} -returnCodes error -result {the device card 'X4 a b rppd w=0.5u l=2u' names no kit MOS device or MIM capacitor}

test levers-1.8 {a card of another kind fails} -body {
    levers::card {V1 a 0 1.2}
} -returnCodes error -result {cannot read the card 'V1 a 0 1.2', which is no resistor, capacitor or kit device}

test levers-1.9 {values with scale factors and MIM capacitors are read} -body {
    list [levers::card {R1 a b 1.5k}] [levers::card {C1 a b 2.5e-15}] [levers::card {X9 top bottom cap_cmim l=18.2u w=18.2u}]
} -result {{resistor R1 {a b} 1.5k} {capacitor C1 {a b} 2.5e-15} {mim X9 {top bottom} {cap_cmim l=18.2u w=18.2u}}}

# SHORTING EVERY RESISTOR
# IN, IN__a1 and IN__a2 become IN. mid__b1 and mid__b2 become mid__b1. The
# logic net's three pieces reach OUT through OUT__d1, and all five become OUT.
# Of the twelve nodes IN, OUT, VDD, VSS and mid__b1 are left.
test levers-2.1 {shorting every resistor merges the groups by hand} -body {
    card_lines [levers::short [case_cell levers_rc.spice] every]
} -result {{C2 IN mid__b1 2f} {C3 mid__b1 VSS 3f} {X1 OUT IN VSS VSS sg13_lv_nmos w=1u l=0.13u} {X2 mid__b1 OUT VDD VDD sg13_lv_pmos w=2u l=0.13u}}

test levers-2.2 {the shorted cell holds five nodes, no resistor and two capacitors} -body {
    set cell [levers::short [case_cell levers_rc.spice] every]
    list [levers::nodes $cell] [levers::count $cell resistor] [levers::count $cell capacitor]
} -result {5 0 2}

test levers-2.3 {a group takes its port's name in any case} -body {
    set cell [levers::parse ".subckt cscg A B\nR1 a__1 a 1\nR2 b__1 b__2 1\nC1 a__1 b__2 1f\n.ends cscg\n" cscg]
    card_lines [levers::short $cell every]
} -result {{C1 A b__1 1f}}

test levers-2.4 {resistors between two ports fail} -body {
    levers::short [levers::parse ".subckt cscg A B\nR1 A a__1 1\nR2 a__1 B 1\n.ends cscg\n" cscg] every
} -returnCodes error -result {resistors join the ports A and B of cscg, which cannot be merged into one node}

test levers-2.5 {a group on ground keeps ground} -body {
    card_lines [levers::short [levers::parse ".subckt cscg A\nR1 n__1 0 1\nC1 A n__1 1f\n.ends cscg\n" cscg] every]
} -result {{C1 A 0 1f}}

test levers-2.6 {a cell without resistors fails the shorting} -body {
    levers::short [case_cell levers_no_resistor.spice] every
} -returnCodes error -result {cscg holds no resistor to short}

test levers-2.7 {a cell without resistors reads, and only its shorting fails} -body {
    set cell [case_cell levers_no_resistor.spice]
    list [levers::count $cell mos] [levers::count $cell capacitor] [levers::nodes $cell]
} -result {2 2 4}

# SHORTING THE LOGIC'S RESISTORS
# Only R4 and R5 join two pieces of xlogic_q, which become xlogic_q. R6 runs
# to OUT__d1 and stays, and of the capacitors only C4 falls inside the group.
test levers-3.1 {shorting the logic's resistors leaves the others} -body {
    card_lines [levers::short [case_cell levers_rc.spice] logic]
} -result {{R1 IN IN__a1 10} {R2 IN__a1 IN__a2 20} {R3 mid__b1 mid__b2 5} {R6 xlogic_q OUT__d1 3} {R7 OUT__d1 OUT 2} {C1 IN__a1 IN__a2 1f} {C2 IN__a2 mid__b1 2f} {C3 mid__b2 VSS 3f} {C5 xlogic_q OUT__d1 4f} {X1 OUT__d1 IN__a2 VSS VSS sg13_lv_nmos w=1u l=0.13u} {X2 mid__b2 xlogic_q VDD VDD sg13_lv_pmos w=2u l=0.13u}}

test levers-3.2 {the logic's shorting counts two resistors and leaves ten nodes} -body {
    set cell [case_cell levers_rc.spice]
    list [levers::chosen_count $cell logic] [levers::nodes [levers::short $cell logic]]
} -result {2 10}

test levers-3.3 {a cell without logic resistors fails the logic's shorting} -body {
    levers::short [levers::parse ".subckt cscg A\nR1 A xlogic_a 1\nC1 xlogic_a 0 1f\n.ends cscg\n" cscg] logic
} -returnCodes error -result {cscg holds no resistor between two pieces of xlogic_ nets}

test levers-3.4 {an unknown shorting fails} -body {
    levers::short [case_cell levers_rc.spice] some
} -returnCodes error -result {no shorting 'some'; the study shorts every resistor or the logic's}

# IDLE COPIES
test levers-4.1 {the logic's NMOS and PMOS get idle copies on the rails} -body {
    lrange [card_lines [levers::add_idle [case_cell levers_logic.spice]]] 4 end
} -result {{X1_idle VDD VDD VSS VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u} {X2_idle VSS VSS VDD VDD sg13_lv_pmos w=1u l=0.13u m=2}}

test levers-4.2 {the copies add devices and no node} -body {
    set cell [case_cell levers_logic.spice]
    set added [levers::add_idle $cell]
    list [levers::logic_count $cell] [levers::count $added mos] [expr {[levers::nodes $added] - [levers::nodes $cell]}]
} -result {2 5 0}

test levers-4.3 {a cell without logic devices fails} -body {
    levers::add_idle [case_cell levers_no_resistor.spice]
} -returnCodes error -result {cscg holds no MOS device on a xlogic_ net to copy}

test levers-4.4 {a copy whose name is taken fails} -body {
    levers::add_idle [levers::parse ".subckt cscg VDD VSS\nX1 xlogic_a b VSS VSS sg13_lv_nmos w=1u l=0.13u\nX1_idle c d VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends cscg\n" cscg]
} -returnCodes error -result {cscg already holds a device X1_idle}

test levers-4.5 {a cell without a VSS port fails} -body {
    levers::add_idle [levers::parse ".subckt cscg VDD GND\nX1 xlogic_a b GND GND sg13_lv_nmos w=1u l=0.13u\n.ends cscg\n" cscg]
} -returnCodes error -result {cscg has no port VSS to tie the idle copies to}

# RUSAGE
set report {No. of Data Rows : 2294
Total elapsed time (seconds) = 14.201 
Circuit Equations = 905
Total analysis time (seconds) = 12.5
Matrix load time = 8.25
Matrix synchronize time = 0
Matrix reorder time = 0.001
Matrix factor time = 1.5
Matrix solve time = 0.75
Transient analysis time = 12.4
Transient factor time = 1.45
}

test levers-5.1 {the time split is read from the report} -body {
    levers::times $report
} -result {analysis 12.5 load 8.25 factor 1.5 solve 0.75}

test levers-5.2 {a report without the matrix factor time fails} -body {
    levers::times [regsub -line {^Matrix factor time.*$} $report {}]
} -returnCodes error -result {ngspice printed no Matrix factor time}

test levers-5.3 {a garbled time fails} -body {
    levers::times [string map {{= 8.25} {= slow}} $report]
} -returnCodes error -result {ngspice printed Matrix load time = slow, not a number}

test levers-5.4 {the report follows the transient and comes before wrdata} -body {
    set spec [heimap::spec::read $default_spec]
    set lines [cycles::lines $spec {VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT} \
        200e-9 [levers::plan [solver::plan $spec 1]] run]
    set tran [lsearch -glob $lines {tran *}]
    list [lindex $lines $tran+1] [string match wrdata* [lindex $lines $tran+2]] [llength [lsearch -all $lines {rusage all}]]
} -result {{rusage all} 1 1}

# ngspice 45 prints these lines after a transient. The names are matched
# exactly, so a change of wording fails here first.
test levers-5.5 {ngspice prints each share of the split after a transient} -body {
    set folder [heimap::spice_folder [fresh_folder levers_rusage]]
    heimap::write_file [file join $folder run.sp] [join {
        "* rusage after a transient" "r1 a b 1k" "c1 b 0 1p" "v1 a 0 pulse(0 1 0 1n 1n 5n 10n)"
        .control "tran 10p 20n" "rusage all" .endc .end} \n]\n
    set times [levers::times [heimap::run_spice $folder [file join $folder run.sp]]]
    list [dict keys $times] [expr {[dict get $times analysis] >= [dict get $times load]}]
} -result {{analysis load factor solve} 1}

cleanupTests

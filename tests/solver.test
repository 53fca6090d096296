source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench solver.tcl]

set period 200e-9

proc nanoseconds {values} {
    lmap value $values { expr {$value * 1e-9} }
}

# SOLVER NAMED IN THE LOG
test solver-1.1 {a log of KLU runs names KLU} -body {
    solver::used "Note: No compatibility mode selected!\n\nUsing KLU as Direct Linear Solver\nDoing analysis at TEMP = 27\nUsing KLU as Direct Linear Solver\n"
} -result klu

test solver-1.2 {a log of sparse runs names the sparse solver} -body {
    solver::used "Using SPARSE 1.3 as Direct Linear Solver\n"
} -result sparse

test solver-1.3 {a log that names both solvers fails} -body {
    solver::used "Using KLU as Direct Linear Solver\nUsing SPARSE 1.3 as Direct Linear Solver\n"
} -returnCodes error -result {the ngspice log names klu and sparse, not one}

test solver-1.4 {a log that names no solver fails} -body {
    solver::used "Circuit: nothing\nDoing analysis at TEMP = 27\n"
} -returnCodes error -result {the ngspice log names no solver, not one}

test solver-1.5 {an unknown solver fails} -body {
    solver::used "Using MAGIC as Direct Linear Solver\n"
} -returnCodes error -result {ngspice names an unknown solver: Using MAGIC as Direct Linear Solver}

# WIDEST DEPARTURE
proc departure_ns {widths reference} {
    lassign [solver::departure [nanoseconds $widths] [nanoseconds $reference]] cycle difference
    list $cycle [format %.3f [expr {$difference * 1e9}]]
}

test solver-2.1 {the widest departure is worked out by hand, in the second cycle} -body {
    departure_ns {45.00 60.10 30.00} {45.03 60.00 30.02}
} -result {2 0.100}

test solver-2.2 {the widest departure is found in the first cycle too} -body {
    departure_ns {45.20 60.10 30.00} {45.03 60.00 30.02}
} -result {1 0.170}

test solver-2.3 {a shorter pulse counts as much as a longer one} -body {
    departure_ns {45.00 59.80} {45.00 60.00}
} -result {2 0.200}

test solver-2.4 {lists of unequal length fail} -body {
    solver::departure [nanoseconds {45 60}] [nanoseconds {45}]
} -returnCodes error -result {2 widths cannot be held against 1}

test solver-2.5 {no widths fail} -body {
    solver::departure {} {}
} -returnCodes error -result {0 widths cannot be held against 0}

test solver-2.6 {a garbled width fails} -body {
    solver::departure {45e-9 sixty} [nanoseconds {45 60}]
} -returnCodes error -result {the width 'sixty' is not a number}

# CHEAPEST SETTING
test solver-3.1 {the cheaper of two settings within the bound is taken} -body {
    solver::cheapest {gear_1ns {0.46e-9 3.3} trap_1ns {0.40e-9 2.5}} 0.46e-9
} -result trap_1ns

test solver-3.2 {the cheaper is taken in the other order too} -body {
    solver::cheapest {trap_1ns {0.40e-9 3.3} gear_1ns {0.46e-9 2.5}} 0.46e-9
} -result gear_1ns

test solver-3.3 {a setting just past the bound is left out however cheap} -body {
    solver::cheapest {gear_1ns {0.46e-9 3.3} trap_1ns {0.461e-9 2.5}} 0.46e-9
} -result gear_1ns

test solver-3.4 {no setting within the bound fails} -body {
    solver::cheapest {trap_1ns {0.54e-9 2.5}} 0.46e-9
} -returnCodes error -result {no setting keeps within 0.460 ns of the reference}

test solver-3.5 {a garbled figure fails} -body {
    solver::cheapest {trap_1ns {fast 2.5}} 0.46e-9
} -returnCodes error -result {the setting trap_1ns has 'fast' where a number belongs}

# PLAN AND SETTINGS
test solver-4.1 {the plan takes the supply bench's leading cycles and records the outputs only} -body {
    set spec [heimap::spec::read $default_spec]
    set plan [solver::plan $spec 3]
    list [dict get $plan count] [expr {[dict get $plan vnon] eq [lrange [dict get [supply::plan $spec] vnon] 0 2]}] \
        [dict exists $plan vectors] [cycles::vectors $plan]
} -result {3 1 0 {v(pwm_out) v(ppm_out)}}

test solver-4.2 {more cycles than the supply plan holds fail} -body {
    solver::plan [heimap::spec::read $default_spec] 17
} -returnCodes error -result {the supply plan holds 16 cycles, not 17}

test solver-4.3 {the benches' own step control is one of the studied settings} -body {
    solver::present
} -result gear_1ns

test solver-4.4 {a step control outside the study fails} -body {
    set kept $cycles::longest
    set cycles::longest 0.5e-9
    catch {solver::present} message
    set cycles::longest $kept
    set message
} -result {the benches' step control 'reltol=1e-4 rshunt=1e12 method=gear' with a longest step of 0.5e-9 s is not among the studied settings}

test solver-4.5 {the sparse card follows the options card} -body {
    set spec [heimap::spec::read $default_spec]
    set plan [dict replace [solver::plan $spec 1] cards [list $bench::sparse_card]]
    set lines [cycles::lines $spec {VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT} $period $plan run]
    set options [lsearch -all -glob $lines .options*]
    list [llength $options] [lindex $lines [lindex $options end]] [expr {[lindex $options 1] - [lindex $options 0]}]
} -result {2 {.options sparse} 1}

# BOTH SOLVERS IN NGSPICE
# The header carries KLU, as signoff's does, and the sparse card after it
# must win.
test solver-5.1 {ngspice takes the sparse card after a header with KLU, and KLU without it} -body {
    set folder [heimap::spice_folder [fresh_folder solver_cards]]
    set header [file join $folder header.spice]
    heimap::write_file $header ".option seed=1 klu\n"
    set results {}
    foreach cards [list {} [list $bench::sparse_card]] name {klu sparse} {
        set deck [join [concat [list "* solver cards" ".include \"$header\"" "r1 a 0 1k" "v1 a 0 1"] $cards [list .op .end]] \n]
        heimap::write_file [file join $folder $name.sp] $deck\n
        lappend results [solver::used [heimap::run_spice $folder [file join $folder $name.sp]]]
    }
    set results
} -result {klu sparse}

# The stand-in schematic of the whole cell at tt, through the bench's own
# runs, stands in for the extracted cell that the row solver_agreement holds.
test solver-5.2 {KLU and the sparse solver give the stand-in's PWM_OUT widths within 0.05 ns} -body {
    set settings [dict replace [standin solver_standin tt] vdd 1.2]
    heimap::write_file [dict get $settings header] ".option klu\n[heimap::read_file [dict get $settings header]]"
    set spec [heimap::spec::read $default_spec]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] cscg]
    set plan [solver::plan $spec 2]
    lassign [solver::run $settings $spec $ports $period $plan klu] klu - klu_solver
    lassign [solver::run $settings $spec $ports $period [dict replace $plan cards [list $bench::sparse_card]] sparse] sparse - sparse_solver
    lassign [solver::departure $klu $sparse] cycle difference
    list $klu_solver $sparse_solver [llength $klu] [expr {$difference < 0.05e-9}]
} -result {klu sparse 2 1}

# STOPS IN PLAIN WORDS
test solver-7.1 {a stop on a time step is printed with its time and without ngspice's error words} -body {
    solver::stopped {ngspice failed on build/signoff/cscg/spec/solver/ff/solver_sparse_bench.sp: doAnalyses: TRAN:  Timestep too small; time = 2.4459e-07, timestep = 1.25e-21: trouble with node "xdut.vss__label0xt101"}
} -result {ngspice stopped at 244.59 ns; its log beside solver_sparse_bench.sp tells why}

test solver-7.2 {a stop without a time names the deck} -body {
    solver::stopped {ngspice stopped on build/x/steps_trap_2ns.sp: child killed}
} -result {ngspice stopped; its log beside steps_trap_2ns.sp tells why}

test solver-7.3 {any other refusal keeps its words but ngspice's error words} -body {
    solver::stopped {cycle 2 holds 0 PWM_OUT pulses, not one; Error seen}
} -result {the run gave no widths; cycle 2 holds 0 PWM_OUT pulses, not one; fault seen}

test solver-7.4 {a refused run with the benches' steps is left out, and with the fine steps or another error it fails} -body {
    list [solver::skippable bench {-errorcode {HEIMAP REFUSED}}] [solver::skippable fine {-errorcode {HEIMAP REFUSED}}] \
         [solver::skippable bench {-errorcode {TCL LOOKUP}}] [solver::skippable bench {-code 1}]
} -result {1 0 0 0}

test solver-7.5 {a heimap refusal carries REFUSED where the bench looks for it} -body {
    catch { heimap::fail "ngspice failed on x.sp: Timestep too small" } - options
    solver::skippable bench $options
} -result 1

# DRIVER
test solver-6.1 {the driver refuses an unknown mode in one line} -body {
    set status [catch {exec tclsh [file join $project bench solver.tcl] fast 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output {}]
} -result {1 {error: solver.tcl takes compare or study, not 'fast'}}

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench map.tcl]

# FIXTURES
set corner_header [heimap::read_file [file join $project tests fixtures signoff_header_tt.spice]]
set sample_header [heimap::read_file [file join $project tests fixtures signoff_header_tt_sample.spice]]
set spec [heimap::spec::read $default_spec]
set period 200e-9

proc refused {script} {
    list [catch {uplevel 1 $script} message options] [lindex [dict get $options -errorcode] 1]
}

# A map cycle as cycles::pulses gives it: PWM_OUT and PPM_OUT pulses in ns
# from the cycle's start
proc map_cycle {index pwm ppm} {
    set base [expr {$index * 200.0}]
    list [lmap pulse $pwm { lmap time $pulse { expr {($base + $time) * 1e-9} } }] \
         [lmap pulse $ppm { lmap time $pulse { expr {($base + $time) * 1e-9} } }]
}

# Cycles of one pulse each, the PWM_OUT width in ns per cycle
proc plain_cycles {widths} {
    set found {}
    foreach width $widths index [cycles::indices [llength $widths]] {
        set fall [expr {25.6 + $width}]
        lappend found [map_cycle $index [list [list 25.6 $fall]] [list [list [expr {$fall + 6}] [expr {$fall + 11}]]]]
    }
    return $found
}

# RUN KIND
test map-1.1 {a corner run is no mismatch sample} -body {
    map::is_sample $corner_header ""
} -result 0

test map-1.2 {a mismatch sample is told by its header, with its seed} -body {
    map::is_sample $sample_header 1
} -result 1

test map-1.3 {a mismatch header without a seed is refused} -body {
    refused { map::is_sample $sample_header "" }
} -result {1 REFUSED}

test map-1.4 {a seed without mismatch in the header is refused} -body {
    refused { map::is_sample $corner_header 3 }
} -result {1 REFUSED}

test map-1.5 {a header with no model section is refused} -body {
    refused { map::is_sample ".temp 27\n.param vdd=1.2\n" "" }
} -result {1 REFUSED}

test map-2.1 {the tent map at the specification's rate is a binding run} -body {
    map::kind 0 tent 0 5 $spec ""
} -result binding

test map-2.2 {other maps, bits and rates are stretch runs} -body {
    list [map::kind 0 tent 0 10 $spec ""] [map::kind 0 logistic 0 5 $spec ""] [map::kind 0 tent 5 5 $spec ""]
} -result {stretch stretch stretch}

test map-2.3 {a mismatch sample is a sample run whatever its parameters, and the long form overrides} -body {
    list [map::kind 1 tent 0 5 $spec ""] [map::kind 1 tent 0 5 $spec mc] [map::kind 0 tent 0 5 $spec long]
} -result {sample sample long}

test map-2.4 {bits may come as a number with a point, and other values are refused} -body {
    set saved [array get ::env SIGNOFF_BITS]
    set ::env(SIGNOFF_BITS) 7.0
    set seven [map::parameter bits {0 5 7}]
    set ::env(SIGNOFF_BITS) 6
    set six [refused { map::parameter bits {0 5 7} }]
    set ::env(SIGNOFF_BITS) 7.5
    set half [refused { map::parameter bits {0 5 7} }]
    unset ::env(SIGNOFF_BITS)
    set missing [refused { map::parameter bits {0 5 7} }]
    array set ::env $saved
    list $seven $six $half $missing
} -result {7 {1 REFUSED} {1 REFUSED} {1 REFUSED}}

test map-2.5 {at 10 MHz IBIAS doubles and the full scale halves, at 5 MHz nothing moves} -body {
    lassign [map::at_rate $spec {iramp_ua 0.993} 10] ten ten_figures
    lassign [map::at_rate $spec {iramp_ua 0.993} 5] five five_figures
    list [dict get $ten ibias_ua] [dict get $ten full_scale_ns] [dict get $ten_figures iramp_ua] \
        [dict get $five ibias_ua] [dict get $five full_scale_ns] [dict get $five_figures iramp_ua]
} -result {4.0 50.0 1.986 2.0 100.0 0.993}

test map-3.1 {the reused calibration's header is tt at 27 C and 1.2 V without mismatch or seed} -body {
    set ss [string map {mos_tt_mismatch mos_ss_mismatch res_typ_mismatch res_wcs_mismatch cap_typ_mismatch cap_wcs_mismatch
        hbt_typ_mismatch hbt_wcs_mismatch dio_tt dio_ss ".temp 27" ".temp 125" "vdd=1.2" "vdd=1.08"} $sample_header]
    set typical [map::typical_header $ss 1.2]
    list [regexp -all {_mismatch} $typical] [regexp -all -line {mos_tt$} $typical] [regexp -all -line {(res|cap|hbt)_typ$} $typical] \
        [regexp -line {^\.temp 27$} $typical] [regexp -line {^\.param vdd=1.2$} $typical] [regexp {seed} $typical]
} -result {0 2 3 1 1 0}

test map-3.2 {the decks' header drops the map's name, which ngspice cannot read, and keeps numbers} -body {
    map::numeric_header ".temp 27\n.param vdd=1.2\n.param bits=0.0\n.param map=tent\n.param rate_mhz=5.0"
} -result ".temp 27\n.param vdd=1.2\n.param bits=0.0\n.param rate_mhz=5.0"

# VALID CYCLES AND THE UPDATE RATE
test map-4.1 {35 cycles of one pulse each give the clock rate} -body {
    map::update_rate [map::judge [plain_cycles [lrepeat 35 50.0]] $period] 5
} -result 5.0

test map-4.2 {one cycle in 35 without a pulse gives 4.86 MHz, under the row's 5 MHz} -body {
    set cycles [plain_cycles [lrepeat 35 50.0]]
    lset cycles 17 [map_cycle 17 {} {}]
    set rate [map::update_rate [map::judge $cycles $period] 5]
    list [format %.3f $rate] [expr {$rate >= 5}]
} -result {4.857 0}

test map-4.3 {a double PWM_OUT pulse makes its cycle not valid} -body {
    set cycles [plain_cycles [lrepeat 35 50.0]]
    lset cycles 3 [map_cycle 3 {{25.6 75.6} {120 130}} {{81.6 86.6}}]
    format %.3f [map::update_rate [map::judge $cycles $period] 5]
} -result 4.857

test map-4.4 {a double PPM_OUT pulse makes its cycle not valid} -body {
    set cycles [plain_cycles [lrepeat 35 50.0]]
    lset cycles 9 [map_cycle 9 {{25.6 75.6}} {{81.6 86.6} {90 95}}]
    format %.3f [map::update_rate [map::judge $cycles $period] 5]
} -result 4.857

test map-4.5 {a PPM_OUT pulse that ends after SW_INV rises is not valid, one that ends just before is} -body {
    set late [map_cycle 0 {{25.6 170.0}} {{180.0 185.1}}]
    set early [map_cycle 0 {{25.6 170.0}} {{179.0 184.9}}]
    list [lindex [map::judge [list $late] $period] 0 0] [lindex [map::judge [list $early] $period] 0 0]
} -result {0 1}

test map-4.6 {a PWM_OUT pulse cut at the end of the ramp window is not valid, one that ends before is} -body {
    set cut [map_cycle 0 {{25.6 174.5}} {{178 183}}]
    set inside [map_cycle 0 {{25.6 172.5}} {{176 181}}]
    list [lindex [map::judge [list $cut] $period] 0 0] [lindex [map::judge [list $inside] $period] 0 0]
} -result {0 1}

test map-4.7 {no map cycle at all is refused} -body {
    refused { map::update_rate {} 5 }
} -result {1 REFUSED}

# PAIRS
test map-5.1 {the settling cycles give no pair, and each later cycle pairs with the next} -body {
    set judged [map::judge [plain_cycles {30 40 50 60 70}] $period]
    lmap pair [map::pairs $judged 2 20e-9 100e-9] { lmap x $pair { format %.2f $x } }
} -result {{0.20 0.30} {0.30 0.40} {0.40 0.50}}

test map-5.2 {a cycle that is not valid takes both its pairs out} -body {
    set cycles [plain_cycles {30 40 50 60 70}]
    lset cycles 2 [map_cycle 2 {} {}]
    set judged [map::judge $cycles $period]
    lmap pair [map::pairs $judged 1 20e-9 100e-9] { lmap x $pair { format %.2f $x } }
} -result {{0.10 0.20} {0.40 0.50}}

# WAVEFORM POINTS
test map-6.1 {points on a line go, a kink stays} -body {
    map::thin {{0 0.2} {1 0.3} {2 0.4} {3 0.5} {4 0.4} {5 0.3}} 1e-6
} -result {{0 0.2} {3 0.5} {5 0.3}}

test map-6.2 {a point just past the tolerance stays, one just inside goes} -body {
    list [map::thin {{0 0.0} {1 0.0011} {2 0.0}} 1e-3] [map::thin {{0 0.0} {1 0.0009} {2 0.0}} 1e-3]
} -result {{{0 0.0} {1 0.0011} {2 0.0}} {{0 0.0} {2 0.0}}}

test map-6.3 {a step of the quantized waveform keeps its edge} -body {
    map::thin {{0 0.3} {10 0.3} {10.1 0.4} {20 0.4}} 1e-4
} -result {{0 0.3} {10 0.3} {10.1 0.4} {20 0.4}}

# CALIBRATION LEVELS
set map_figures [dict get [bench::read_prediction [file join $project tests cases map_predicted.json]] corners tt]

test map-7.1 {a level at the bottom of the gate range, then levels that rise and span the predicted x from 0.04 to 1.10} -body {
    set levels [map::levels $map_figures $spec 1.24 8]
    set xs [lmap level [lrange $levels 1 end] { map::predicted_x $map_figures $spec 1.24 $level }]
    list [llength $levels] [lindex $levels 0] [expr {[lsort -real $levels] eq $levels}] [format %.3f [lindex $xs 0]] [format %.3f [lindex $xs end]] \
        [format %.3f [expr {[lindex $xs 1] - [lindex $xs 0]}]] [format %.3f [expr {[lindex $xs end] - [lindex $xs end-1]}]]
} -result {9 0.15000 1 0.040 1.100 0.151 0.151}

test map-7.2 {a source too narrow for x = 1.10 holds its top level once at the top of the gate range} -body {
    set levels [map::levels $map_figures $spec 0.3 8]
    list [lindex $levels end] [lsearch -all $levels 0.70000] [expr {[llength [lsort -unique $levels]] == [llength $levels]}] \
        [expr {[map::predicted_x $map_figures $spec 0.3 0.70] < 1.10}]
} -result [list 0.70000 [expr {[llength [map::levels $map_figures $spec 0.3 8]] - 1}] 1 1]

test map-7.2.1 {a source so wide that x = 0.04 lies at the bottom of the gate range measures that level once} -body {
    set wide 1e4
    set levels [map::levels $map_figures $spec $wide 8]
    list [lindex $levels 0] [expr {[map::predicted_x $map_figures $spec $wide 0.15] > 0.04}] [llength [lsearch -all $levels 0.15000]]
} -result {0.15000 1 1}

test map-7.3 {the predicted x follows the source current: half the width, half the x} -body {
    format %.4f [expr {[map::predicted_x $map_figures $spec 0.62 0.5] / [map::predicted_x $map_figures $spec 1.24 0.5]}]
} -result 0.5000

# CALIBRATION RECORD
test map-8.1 {the pedestal is the intercept of the two steps and the timing comes from the pins} -body {
    set cycles [plain_cycles {41.0 30.5 20 30 40 50 60 70 80 90}]
    set record [map::record $cycles $period $spec {0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65} tt]
    dict with record {}
    list $pedestal_ns $pwm_rise_ns $delay_ns $window_ns $per_swing_ns [lindex $levels 0] [lindex $levels end]
} -result {20 25.6 6 5 105 {0.3 20} {0.65 90}}

test map-8.2 {a pedestal step that gives no longer pulse is refused} -body {
    refused { map::record [plain_cycles {30 30.5 20 30 40 50 60 70 80 90}] $period $spec {1 2 3 4 5 6 7 8} tt }
} -result {1 REFUSED}

test map-8.3 {a calibration cycle without its PPM_OUT pulse is refused} -body {
    set cycles [plain_cycles {41.0 30.5 20 30 40 50 60 70 80 90}]
    lset cycles 4 [map_cycle 4 {{25.6 65.6}} {}]
    refused { map::record $cycles $period $spec {1 2 3 4 5 6 7 8} tt }
} -result {1 REFUSED}

test map-8.4 {the start level gives x = 0.3 from the width per swing} -body {
    format %.4f [map::start_level {full_scale_ns 100 per_swing_ns 105} $spec]
} -result [format %.4f [expr {0.75 - 0.3 * 100 / 105.0 * 0.2}]]

# PRECISION THROUGH THE NUMPY MAPS
test map-9.1 {pairs with a known error give its precision} -body {
    set path [makeFile {} pairs_known.txt]
    map::write_pairs $path {{0.25 0.50} {0.75 0.48} {0.5 0.99} {0.1 0.186}} tent tt "hand-made"
    lassign [map::precision $path tent] count rms bits
    list $count [format %.4f $rms] [format %.3f $bits]
} -result [list 4 0.0100 [format %.3f [expr {-log(0.01) / log(2)}]]]

test map-9.2 {a garbled pairs file is refused} -body {
    set path [makeFile "0.25 0.5\n0.3 abc\n0.5 0.9\n" pairs_garbled.txt]
    refused { map::precision $path tent }
} -result {1 REFUSED}

# THE WHOLE BENCH ON A BEHAVIOURAL CELL
# The bench runs in its own tclsh with ngspice replaced by the behavioural
# cell of the case file, and with the SIGNOFF_ settings given.
proc behaviour_bench {header seed {record {}} {more {}}} {
    set folder [fresh_folder map_behaviour]
    file mkdir $folder
    set netlist [file join $folder cells.spice]
    heimap::write_file $netlist ".subckt cscg VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT\n.ends cscg\n"
    set header_path [file join $folder header.spice]
    heimap::write_file $header_path $header
    set saved [array get ::env SIGNOFF_*]
    foreach {key value} [list CORNER tt PROCESS tt DIR $folder HEADER $header_path NETLIST $netlist VDD 1.2 TEMP 27 \
            MAP tent BITS 0 RATE_MHZ 5 SEED $seed {*}$more] {
        set ::env(SIGNOFF_$key) $value
    }
    if {$record ne {}} { set ::env(BEHAVIOUR_RECORD) $record }
    set code [catch {exec tclsh [file join $::project tests cases map_behaviour.tcl] 2>@1} output options]
    unset -nocomplain ::env(BEHAVIOUR_RECORD)
    if {$code} {
        set code [lindex [dict get $options -errorcode] end]
        set output [regsub {\nchild process exited abnormally$} $output {}]
    }
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    list $code $output
}

test map-10.1 {a die whose top level reaches x = 1.04 prints that reach and a precision, and exits 0} -body {
    lassign [behaviour_bench $corner_header ""] code text
    set figures [bench::values $text {reach precision_bits pass_5bit update_rate_mhz pairs calibration_cycles}]
    list $code [format %.3f [dict get $figures reach]] [expr {[dict get $figures precision_bits] > 0}] \
        [dict get $figures update_rate_mhz] [dict get $figures pairs] [dict get $figures calibration_cycles] \
        [regexp {reaches x = 1.040, short of 1.05} $text] [regexp {uncalibrated} $text]
} -result {0 1.040 1 5 32 11 1 0}

test map-10.1.1 {a run of the reused tt calibration prints its precision alone, from 32 measured updates} -body {
    lassign [behaviour_bench $corner_header "" "" {REUSED 1.0}] code text
    set figures [bench::values $text {uncalibrated_precision_bits}]
    list $code [expr {[dict get $figures uncalibrated_precision_bits] > 0}] [regexp {precision_bits = } [regsub -all {uncalibrated_precision_bits} $text {}]] \
        [regexp {map on the tt calibration: 3 settling and 32 measured updates} $text]
} -result {0 1 0 1}

test map-10.1.2 {a reused run on a mismatch sample, and a garbled reused flag, stop the bench with status 1} -body {
    lassign [behaviour_bench $sample_header 4 "" {REUSED 1}] sample_code sample_text
    lassign [behaviour_bench $corner_header "" "" {REUSED yes}] flag_code flag_text
    list $sample_code [regexp {draws it} $sample_text] $flag_code [regexp {SIGNOFF_REUSED is 'yes', not 0 or 1} $flag_text]
} -result {1 1 1 1}

test map-10.2 {a mismatch sample runs 2 settling and 12 measured updates and prints no uncalibrated figure} -body {
    lassign [behaviour_bench $sample_header 4] code text
    list $code [dict get [bench::values $text {pairs}] pairs] [regexp {uncalibrated} $text]
} -result {0 12 0}

test map-10.3 {a garbled header stops the bench with status 1} -body {
    lassign [behaviour_bench $sample_header ""] code text
    set code
} -result 1

test map-10.4 {garbled waveform data stops the bench with status 1 and no precision} -body {
    lassign [behaviour_bench $corner_header "" garbled] code text
    list $code [regexp {precision_bits} $text] [regexp {has a row that is not 3 numbers} $text]
} -result {1 0 1}

# ONE SEED, ONE DRAW
# The calibration and the map are two ngspice runs on one header. Two decks
# of the drawn cell that differ only in the form of their sources must draw
# the same mismatch, and another seed must not.
proc mismatch_draw {name seed gate} {
    set folder [heimap::spice_folder [file join $::scratch_root $name]]
    set header [regsub -line {^\.option seed=\S+} $::sample_header ".option seed=$seed"]
    set probes {xsampler.xsource.nsg13_lv_nmos xcomparator.xinput_p.nsg13_lv_pmos xcomparator.xsink_n.nsg13_lv_nmos}
    set lines [list "* mismatch draw" $header ".include [file join $::project cells cscg.spice]" \
        "xdut vdd 0 ibias vref vinit vnon sw_rst sw_init sw_stt sw_comp sw_inv pwm_out ppm_out cscg" \
        "vdd vdd 0 1.2" "vref vref 0 0.75" "vbias bias_supply 0 1.2" "ibias bias_supply ibias 2u" \
        "vvinit vinit 0 0.65" "vvnon vnon 0 $gate" "vsw_rst sw_rst 0 1.2" "vsw_init sw_init 0 1.2" \
        "vsw_stt sw_stt 0 0" "vsw_comp sw_comp 0 0" "vsw_inv sw_inv 0 0" ".control" "op"]
    foreach probe $probes index {1 2 3} {
        lappend lines "let device$index = @n.xdut.$probe\[ids\]" "echo \"device$index = \$&device$index\""
    }
    lappend lines .endc .end
    heimap::write_file [file join $folder draw.sp] [join $lines \n]\n
    set log [heimap::run_spice $folder [file join $folder draw.sp]]
    dict values [bench::values $log {device1 device2 device3}]
}

test map-11.1 {a calibration deck and a map deck on one seed draw the same mismatch} -body {
    set held [mismatch_draw draw_held 7 "dc 0.5"]
    set waveform [mismatch_draw draw_waveform 7 "pwl(0 0.5 1e-6 0.5 2e-6 0.3)"]
    set other [mismatch_draw draw_other 8 "dc 0.5"]
    list [expr {$held eq $waveform}] [expr {$held ne $other}] \
        [expr {[llength [lsearch -all -inline -not -exact [lmap a $held b $other { expr {$a == $b} }] 1]] > 0}]
} -result {1 1 1}

# ONE POINT
test map-12.1 {the transfer width is a straight line between the levels, and a gate outside them is refused} -body {
    set record {levels {{0.3 20} {0.4 40} {0.5 70}}}
    list [format %.6f [map::transfer_width $record 0.35]] [format %.6f [map::transfer_width $record 0.45]] [refused { map::transfer_width $record 0.55 }]
} -result {30.000000 55.000000 {1 REFUSED}}

test map-12.2 {the chosen cycle is the valid one nearest the goal, in either order} -body {
    set judged [map::judge [plain_cycles {40 45.5 43 52 60}] $period]
    set reversed [map::judge [plain_cycles {60 52 43 45.5 40}] $period]
    list [map::chosen_cycle $judged 1 20e-9 100e-9 0.25] [map::chosen_cycle $reversed 1 20e-9 100e-9 0.25]
} -result {1 3}

test map-12.3 {a PWL is read between its points and held past its ends} -body {
    list [map::level_at {{0 0.2} {10 0.4}} 5] [map::level_at {{0 0.2} {10 0.4}} 12] [map::level_at {{1 0.2} {10 0.4}} 0]
} -result {0.30000000000000004 0.4 0.2}

# RUNS AGAIN
# ngspice stands in as a procedure that stops on a small time step for the
# first given number of attempts, or fails otherwise
proc stopping_run {stops other} {
    set ::attempts {}
    proc cycles::run {settings spec ports period plan name title} [format {
        lappend ::attempts [dict get $plan cards]
        heimap::write_file [file join [dict get $settings dir] $name.log] "log"
        heimap::write_file [file join [dict get $settings dir] $name.cpu] "0m0.000s 0m0.000s\n1m2.500s 0m0.500s\n"
        if {%s} { heimap::fail "ngspice failed on deck.sp: another failure" }
        if {[llength $::attempts] <= %d} {
            heimap::fail "ngspice failed on deck.sp: doAnalyses: TRAN:  Timestep too small; time = 1.68836e-06, timestep = 1.25e-21: trouble with node \"xdut.vss\""
        }
        return rows
    } $other $stops]
}

proc with_stopping_run {stops other} {
    rename cycles::run saved_cycles_run
    stopping_run $stops $other
    set cycles::retries 0
    set bench::cpu 0.0
    set cycles::simulated 0
    set folder [file join $::scratch_root stopping]
    file mkdir $folder
    set code [catch {cycles::simulate [dict create dir $folder] {} {} 200e-9 [dict create cards $map::cards] map title} result]
    rename cycles::run {}
    rename saved_cycles_run cycles::run
    list $code $result $cycles::retries [llength $::attempts] [join [lindex $::attempts end] "; "]
}

test map-13.4.1 {a plan without cards of its own, as the whole-cell benches give, runs first on the benches' options} -body {
    rename cycles::run saved_cycles_run
    stopping_run 1 0
    set cycles::retries 0
    set folder [file join $::scratch_root stopping_bare]
    file mkdir $folder
    set code [catch {cycles::simulate [dict create dir $folder] {} {} 200e-9 [dict create] supply title} result]
    rename cycles::run {}
    rename saved_cycles_run cycles::run
    list $code $result $cycles::retries $::attempts
} -result {0 rows 1 {{} {".options abstol=1e-10"}}} -output {supply: ngspice gave up at 1.688 us with the benches' options, run again with .options abstol=1e-10
}

test map-13.5 {a stopped attempt's CPU and the cycles it reached are counted} -body {
    with_stopping_run 1 0
    list $bench::cpu $cycles::simulated
} -result {63.0 9}

test map-13.1 {a run that stops on a small time step once is run again with 100 pA} -body {
    with_stopping_run 1 0
} -result {0 rows 1 2 {.options abstol=1e-10}}

test map-13.2 {twice, and it runs with half the relative tolerance} -body {
    with_stopping_run 2 0
} -result {0 rows 2 3 {.options abstol=1e-11 reltol=5e-5}}

test map-13.2.1 {four times, and it runs on the sparse solver} -body {
    with_stopping_run 4 0
} -result {0 rows 4 5 {.options abstol=1e-10; .options sparse}}

test map-13.3 {a run that stops on every attempt fails} -body {
    lrange [with_stopping_run 5 0] 0 0
} -result 1

test map-13.4 {another failure is not run again} -body {
    lrange [with_stopping_run 0 1] 2 3
} -result {0 1}

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench sampler.tcl]
source [file join $project bench ktc.tcl]

# FIXTURES
set cases [file join $project tests cases]

proc case {name} {
    file join $::cases $name
}

proc case_text {name} {
    heimap::read_file [case $name]
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message options] [lindex [dict get $options -errorcode] 1]
}

set lsb [expr {0.2 / 64}]

# FINDING THE SOURCE
test bench-1.1 {the source is found in the schematic} -body {
    bench::gate_device [case_text schematic.spice] cscg_sampler VNON
} -result {XSOURCE sg13_lv_nmos}

test bench-1.2 {the source is found with its gate on a piece of VNON after extraction} -body {
    bench::gate_device [case_text extracted_rc.spice] cscg_sampler VNON
} -result {X2 sg13_lv_nmos}

test bench-1.3 {the probe path names the model instance inside the kit device} -body {
    bench::model_path [bench::gate_device [case_text extracted_rc.spice] cscg_sampler VNON]
} -result n.xdut.x2.nsg13_lv_nmos

test bench-1.4 {a netlist with no device gated by VNON fails} -body {
    bench::gate_device [case_text no_source.spice] cscg_sampler VNON
} -returnCodes error -result {found no MOS device with the gate on VNON in cscg_sampler, where one was expected}

test bench-1.5 {a netlist with two devices gated by VNON fails} -body {
    bench::gate_device [case_text two_sources.spice] cscg_sampler VNON
} -returnCodes error -result {found 2 MOS devices with the gate on VNON in cscg_sampler (X2, X6), where one was expected}

test bench-1.7 {C2 is found by its plates in the schematic and read across its dielectric} -body {
    set plate [bench::plate_device [case_text schematic.spice] cscg_sampler PL PM]
    list $plate [bench::plate_voltage $plate {pl pl pm pm}]
} -result {{XC2 PL PM} v(xdut.xc2.1,pm)}

test bench-1.8 {C2 is found on pieces of PL and PM after extraction} -body {
    bench::plate_voltage [bench::plate_device [case_text extracted_rc.spice] cscg_sampler PL PM] {pl pl pm pm}
} -result v(xdut.x5.1,xdut.pm__label1xt2)

test bench-1.9 {a netlist without C2 fails} -body {
    bench::plate_device [case_text no_plate.spice] cscg_sampler PL PM
} -returnCodes error -result {found 0 MIM capacitors from PL to PM in cscg_sampler, where one was expected}

test bench-1.10 {a netlist with two capacitors from PL to PM fails} -body {
    bench::plate_device [case_text two_plates.spice] cscg_sampler PL PM
} -returnCodes error -result {found 2 MIM capacitors from PL to PM in cscg_sampler, where one was expected}

test bench-1.11 {plates the other way round are not C2} -body {
    bench::plate_device [case_text schematic.spice] cscg_sampler PM PL
} -returnCodes error -result {found 0 MIM capacitors from PM to PL in cscg_sampler, where one was expected}

test bench-1.6 {a netlist without the cell fails} -body {
    bench::gate_device [case_text extracted_rc.spice] cscg_ramp VNON
} -returnCodes error -result {the netlist defines subcircuit cscg_ramp 0 times, not once}

# PICKING THE WORST CASE
test bench-2.1 {the least margin is picked, rising order} -body {
    sampler::least_margin {0.15 0.636 0.4 0.31 0.7 0.112}
} -result {0.7 0.112}

test bench-2.2 {the least margin is picked, falling order} -body {
    sampler::least_margin {0.7 0.112 0.4 0.31 0.15 0.636}
} -result {0.7 0.112}

test bench-2.3 {a negative margin is the least} -body {
    sampler::least_margin {0.15 0.2 0.7 -0.004}
} -result {0.7 -0.004}

test bench-2.4 {the largest step is picked by size, rising order} -body {
    sampler::largest_step {s2 -0.33 s1 0.47 steer_vref 0.86}
} -result {steer_vref 0.86}

test bench-2.5 {the largest step is picked by size, falling order} -body {
    sampler::largest_step {steer_vref 0.86 s1 0.47 s2 -0.33}
} -result {steer_vref 0.86}

test bench-2.6 {a negative step can be the largest} -body {
    sampler::largest_step {s1 0.47 s2 -1.2}
} -result {s2 -1.2}

test bench-2.7 {no margins fail} -body {
    sampler::least_margin {}
} -returnCodes error -result {no saturation margin was measured}

# SATURATION AND INJECTION FROM WAVEFORMS
test bench-3.1 {the margin is read where the state crosses the swing} -body {
    set rows [bench::read_columns [case saturation.txt] {state margin}]
    lmap value [sampler::margin_at_swing $rows 0.2] {format %.4g $value}
} -result {0.12 2.5e-09 1}

test bench-3.2 {the margin is read at the end of a run that never reaches the swing} -body {
    set rows [bench::read_columns [case saturation.txt] {state margin}]
    lmap value [sampler::margin_at_swing $rows 0.3] {format %.4g $value}
} -result {0.06 4e-09 0}

test bench-3.3 {a settled release step is read in LSB} -body {
    set rows [bench::read_columns [case injection.txt] {state}]
    format %.4f [dict get [sampler::release_step $rows s1 2.5e-9 $lsb] step]
} -result 0.3200

test bench-3.4 {a release read while the state still settles fails} -body {
    set rows [bench::read_columns [case injection.txt] {state}]
    sampler::release_step $rows s1 4.75e-9 $lsb
} -returnCodes error -result {the drift before the s1 release bends 0.364 LSB away from its line at the edge, so its step is not settled}

test bench-3.5 {a time outside the run fails} -body {
    bench::value_at [bench::read_columns [case injection.txt] {state}] 1 1e-8
} -returnCodes error -result {time 1e-8 lies outside the run (0.0000000000e+00 to 9.0000000000e-09)}

test bench-3.6 {the gate levels span the range with both ends} -body {
    sampler::gate_levels {gate_range {0.15 0.70}}
} -result {0.15 0.26 0.37 0.48 0.59 0.7}

# RELEASE STEPS NET OF DRIFT
# A record of the state every 10 ps around a release edge at 10 ns. The state
# steps by step LSB at the middle of the edge, drifts on either side at the
# given slopes (LSB/ns) and bows about the middle of the edge by the given
# curvatures (LSB/ns2). It rings by 2 LSB for 0.3 ns from the edge, as the
# switch's charge settles.
proc release_record {step slope_before slope_after {curve_before 0} {curve_after 0}} {
    set middle 10.05
    set rows {}
    for {set index 0} {$index <= 2000} {incr index} {
        set time [expr {$index * 0.01}]
        set distance [expr {$time - $middle}]
        if {$distance < 0} {
            set state [expr {$slope_before * $distance + $curve_before * $distance * $distance}]
        } else {
            set state [expr {$step + $slope_after * $distance + $curve_after * $distance * $distance}]
        }
        if {$time >= 10.0 && $time <= 10.3} {
            set state [expr {$state + 2.0 * sin(acos(-1) * ($time - 10.0) / 0.3)}]
        }
        lappend rows [list [expr {$time * 1e-9}] [expr {$state * $::lsb}]]
    }
    return $rows
}

# Whether the step and the drifts lie within 0.001 of those of the record
proc recovered {release step before after} {
    lmap key {step drift_before drift_after} value [list $step $before $after] {
        expr {abs([dict get $release $key] - $value) <= 0.001}
    }
}

test bench-8.1 {a step on a drift that stops at the edge is recovered within 0.001 LSB} -body {
    recovered [sampler::release_step [release_record 0.8 0.5 0] steer_vref 10e-9 $lsb] 0.8 0.5 0
} -result {1 1 1}

test bench-8.2 {a step on a drift that goes on past the edge is recovered within 0.001 LSB} -body {
    recovered [sampler::release_step [release_record -0.35 0.3 0.3] steer_low 10e-9 $lsb] -0.35 0.3 0.3
} -result {1 1 1}

test bench-8.3 {a step on a drift that starts at the edge is recovered within 0.001 LSB} -body {
    recovered [sampler::release_step [release_record 0.25 0 -0.4] s1 10e-9 $lsb] 0.25 0 -0.4
} -result {1 1 1}

test bench-8.4 {a drift that bends just past the stillness before the release fails} -body {
    sampler::release_step [release_record 0.8 0.5 0 0.17 0] steer_vref 10e-9 $lsb
} -returnCodes error -result {the drift before the steer_vref release bends 0.105 LSB away from its line at the edge, so its step is not settled}

test bench-8.5 {a drift that bends just inside the stillness before the release leaves the step within it} -body {
    set step [dict get [sampler::release_step [release_record 0.8 0.5 0 0.15 0] steer_vref 10e-9 $lsb] step]
    list [format %.4f $step] [expr {abs($step - 0.8) <= 0.1}]
} -result {0.8928 1}

test bench-8.6 {a drift that bends just past the stillness after the release fails} -body {
    sampler::release_step [release_record 0.8 0 0 0 0.02] s2 10e-9 $lsb
} -returnCodes error -result {the drift after the s2 release bends 0.105 LSB away from its line at the edge, so its step is not settled}

test bench-8.7 {a drift that bends just inside the stillness after the release leaves the step within it} -body {
    set step [dict get [sampler::release_step [release_record 0.8 0 0 0 -0.018] s2 10e-9 $lsb] step]
    list [format %.4f $step] [expr {abs($step - 0.8) <= 0.1}]
} -result {0.8948 1}

test bench-8.8 {a drift that stops at the edge too fast for the edge to place it fails} -body {
    sampler::release_step [release_record 0.8 2.1 0] steer_vref 10e-9 $lsb
} -returnCodes error -result {the drift changes by -2.100 LSB/ns across the steer_vref release, which leaves its step uncertain by 0.105 LSB}

test bench-8.9 {a drift that starts at the edge too fast for the edge to place it fails} -body {
    sampler::release_step [release_record 0.8 0 2.1] steer_vref 10e-9 $lsb
} -returnCodes error -result {the drift changes by 2.100 LSB/ns across the steer_vref release, which leaves its step uncertain by 0.105 LSB}

test bench-8.10 {a change of drift just inside the edge's bound passes} -body {
    recovered [sampler::release_step [release_record 0.8 1.9 0] steer_vref 10e-9 $lsb] 0.8 1.9 0
} -result {1 1 1}

test bench-8.11 {every release of a record is measured} -body {
    set steps [sampler::release_steps [case injection.txt] {s1 2.5e-9 s2 5.5e-9} $lsb]
    lmap name {s1 s2} {format %.4f [dict get $steps $name step]}
} -result {0.3200 -0.1440}

test bench-8.12 {a missing injection record fails} -body {
    refusal { sampler::release_steps [case absent.txt] {s1 2.5e-9} $lsb }
} -result {1 REFUSED}

test bench-8.13 {a garbled injection record fails} -body {
    sampler::release_steps [case injection_garbled.txt] {s1 2.5e-9} $lsb
} -returnCodes error -match glob -result {*has a row that is not 2 numbers*}

test bench-8.14 {a record that ends before the step is read fails} -body {
    sampler::release_steps [case injection.txt] {s1 7e-9} $lsb
} -returnCodes error -match glob -result {time 9.1* lies outside the run*}

# PREDICTION ERROR
test bench-4.1 {an error just inside 10% passes} -body {
    set error [sampler::current_error {bottom 0.028125 top 33.553} {bottom 0.02557 top 33.553}]
    list [format %.3f $error] [expr {$error <= 10}]
} -result {9.992 1}

test bench-4.2 {an error just past 10% fails} -body {
    set error [sampler::current_error {bottom 0.02557 top 30.19} {bottom 0.02557 top 33.553}]
    list [format %.3f $error] [expr {$error <= 10}]
} -result {10.023 0}

test bench-4.3 {the error is the same on either side of the prediction} -body {
    format %.3f [bench::error_pct 91.0 100.0]
} -result 9.000

test bench-4.4 {a zero prediction fails} -body {
    bench::error_pct 1.0 0
} -returnCodes error -result {the prediction is zero, so no relative error exists}

# READING PREDICTIONS
test bench-5.1 {a corner's prediction is read} -body {
    dict get [bench::prediction [case predicted.json] tt {isrc_bottom_ua isrc_top_ua ktc_uv}] ktc_uv
} -result 91.0345

test bench-5.2 {a missing predicted.json fails} -body {
    refusal { bench::prediction [case absent.json] tt {ktc_uv} }
} -result {1 REFUSED}

test bench-5.3 {a garbled predicted.json fails} -body {
    refusal { bench::prediction [case predicted_garbled.json] tt {ktc_uv} }
} -result {1 REFUSED}

test bench-5.4 {a missing corner fails} -body {
    bench::prediction [case predicted.json] ff {ktc_uv}
} -returnCodes error -match glob -result {*holds no corner ff}

test bench-5.5 {a figure that is no number fails} -body {
    bench::prediction [case predicted.json] ss {isrc_bottom_ua isrc_top_ua}
} -returnCodes error -match glob -result {*gives no number isrc_top_ua at ss}

test bench-5.7 {the predicted corner is the one with the run's process, temperature and supply} -body {
    list [bench::predicted_corner [case predicted.json] {process ss temp 125 vdd 1.08}] \
         [bench::predicted_corner [case predicted.json] {process ss temp -40 vdd 1.32}]
} -result {ss ss_cold}

test bench-5.8 {a run with no predicted corner fails} -body {
    bench::predicted_corner [case predicted.json] {process tt temp 125 vdd 1.2}
} -returnCodes error -match glob -result {*has 0 corners at tt, 125 C and 1.2 V, not one}

test bench-5.9 {a predicted corner without its conditions fails} -body {
    bench::predicted_corner [case predicted_bare.json] {process ff temp -40 vdd 1.32}
} -returnCodes error -match glob -result {*gives corner ff no process, temp and vdd}

test bench-5.6 {the specification named by the prediction is read} -body {
    dict get [bench::specification [case predicted.json]] swing
} -result 0.2

# READING NGSPICE OUTPUT
test bench-6.1 {printed currents are read} -body {
    bench::values [case_text current.out] {current_bottom current_top}
} -result {current_bottom 2.570177463e-08 current_top 3.355571616e-05}

test bench-6.2 {a printed nan fails} -body {
    bench::values [case_text current_garbled.out] {current_bottom current_top}
} -returnCodes error -result {ngspice printed current_top = nan, not a number}

test bench-6.3 {a missing print fails} -body {
    bench::values [case_text current.out] {current_bottom noise_total}
} -returnCodes error -result {ngspice printed no noise_total}

test bench-6.4 {an error in the log is found} -body {
    heimap::spice_errors [case_text failed.out]
} -result {{Error: no such vector @n.xdut.x9.nsg13_lv_nmos[vds]}}

test bench-6.5 {a clean log has no errors} -body {
    heimap::spice_errors [case_text current.out]
} -result {}

test bench-6.6 {a garbled row of waveform data fails} -body {
    bench::read_columns [case injection_garbled.txt] {state}
} -returnCodes error -match glob -result {*has a row that is not 2 numbers*}

test bench-6.7 {waveform data with other columns fails} -body {
    bench::read_columns [case saturation.txt] {state}
} -returnCodes error -match glob -result {*holds the columns 'time state margin', not time state}

test bench-6.8 {missing waveform data fails} -body {
    refusal { bench::read_columns [case absent.txt] {state} }
} -result {1 REFUSED}

test bench-6.9 {the CPU time of the children is read} -body {
    heimap::child_seconds [case cpu.txt]
} -result 62.75

test bench-6.10 {a CPU account without the children's line fails} -body {
    refusal { heimap::child_seconds [case cpu_garbled.txt] }
} -result {1 REFUSED}

# NGSPICE RUNS
set folder [file join $scratch_root bench]
file delete -force $folder
file mkdir $folder
heimap::write_file [file join $folder .spiceinit] "set num_threads=1\n"
set saved [expr {[info exists env(SPICE_USERINIT_DIR)] ? $env(SPICE_USERINIT_DIR) : ""}]
set env(SPICE_USERINIT_DIR) $folder
set settings [dict create header [case rc_header.spice] netlist [case rc_cells.spice]]

test bench-7.1 {the noise integration gives kT/C on one resistor and one capacitor} -body {
    set lines [concat {"vin in 0 dc 0 ac 1" "r1 in out 10k" "c1 out 0 2p"} [ktc::noise_lines "v(out)" vin]]
    set noise [ktc::integrated [bench::run_spice $folder rc [bench::deck $settings "kT/C of an RC" $lines]]]
    set theory [expr {sqrt(1.380649e-23 * (27 + 273.15) / 2e-12)}]
    expr {abs($noise / $theory - 1) < 0.01}
} -result 1

test bench-7.2 {an ngspice error voids the run} -body {
    refusal { bench::run_spice $folder broken [bench::deck $settings "broken" {"r1 a 0 1k" ".control" "print v(nowhere)" ".endc"}] }
} -result {1 REFUSED}

test bench-7.3 {each run adds its CPU time} -body {
    set before $bench::cpu
    bench::run_spice $folder quiet [bench::deck $settings "quiet" {"r1 a 0 1k" "v1 a 0 1" ".control" "op" ".endc"}]
    expr {abs($bench::cpu - $before - [heimap::child_seconds [file join $folder quiet.cpu]]) < 1e-9}
} -result 1

if {$saved eq ""} { unset env(SPICE_USERINIT_DIR) } else { set env(SPICE_USERINIT_DIR) $saved }
file delete -force $folder

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench ramp.tcl]
source [file join $project bench supply.tcl]
source [file join $project bench whole_cases.tcl]

# FIXTURES
set whole_cases [file join $project tests cases]

proc whole_case {name} {
    file join $::whole_cases $name
}

proc refused {script} {
    list [catch {uplevel 1 $script} message options] [lindex [dict get $options -errorcode] 1]
}

set period 200e-9
set whole_ports {VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT}

# A record of PWM_OUT and PPM_OUT every 0.1 ns. Each cycle is a list of its
# PWM_OUT and its PPM_OUT pulses, each pulse {start end} in ns from the
# cycle's start.
proc pulse_record {cycles} {
    set rows {}
    set count [llength $cycles]
    for {set index 0} {$index <= $count * 2000} {incr index} {
        set time [expr {$index * 0.1}]
        set cycle [expr {min($count - 1, int($time / 200.0))}]
        set local [expr {$time - $cycle * 200.0}]
        set row [list [expr {$time * 1e-9}]]
        foreach pulses [lindex $cycles $cycle] {
            set level 0.0
            foreach pulse $pulses {
                if {$local >= [lindex $pulse 0] && $local < [lindex $pulse 1]} { set level 1.2 }
            }
            lappend row $level
        }
        lappend rows $row
    }
    return $rows
}

proc counts {cycles} {
    lmap cycle $cycles { lmap pulses $cycle { llength $pulses } }
}

# A whole-cell record of two cycles every 20 ps with the columns time,
# PWM_OUT, PPM_OUT, PM, PL, S1 and S2, whose state PM - PL steps by the
# given LSB at the middle of each release as the bench places it: S1 opening
# in the second cycle, S2 opening and the steering release in both. The
# state falls at 0.5 LSB/ns while the ramp runs, and the sample at the
# bottom of the gate range adds nothing.
proc release_record {s1 s2 steer} {
    set lsb [expr {0.2 / 64}]
    set edge 0.1
    set span [expr {0.8 * $edge + 0.1}]
    set rows {}
    for {set index 0} {$index <= 20000} {incr index} {
        set time [expr {$index * 0.02}]
        set cycle [expr {min(1, int($time / 200.0))}]
        set local [expr {$time - $cycle * 200.0}]
        set crossing [expr {$cycle ? 40.0 : 60.0}]
        set control [list \
            s1 [expr {$local < 20.0 ? 1.2 : $local < 20.0 + $edge ? 1.2 * (1 - ($local - 20.0) / $edge) : $local < $crossing + 0.2 ? 0.0 : 1.2}] \
            s2 [expr {$local < 22.0 ? 0.0 : $local < 22.0 + $edge ? 1.2 * ($local - 22.0) / $edge : $local < $crossing ? 1.2 : $local < $crossing + $edge ? 1.2 * (1 - ($local - $crossing) / $edge) : 0.0}] \
            pwm [expr {$local >= 25.0 && $local < $crossing + 0.3 ? 1.2 : 0.0}] \
            ppm [expr {$local < $crossing + 0.4 ? 0.0 : $local < $crossing + 5.4 ? 1.2 : $local < $crossing + 5.4 + $edge ? 1.2 * (1 - ($local - $crossing - 5.4) / $edge) : 0.0}]]

        # State in LSB: the step of PL at SW_STT, the ramp, then the releases
        set s2_middle [expr {$crossing + 0.1 * $edge + $span / 2.0}]
        set steer_middle [expr {$crossing + 5.4 + 0.1 * $edge + $span / 2.0}]
        set state [expr {$cycle ? 10.0 + [lindex $s2 0] + [lindex $steer 0] : 0.0}]
        if {$cycle && $local >= 20.0 + 0.1 * $edge + $span / 2.0} { set state [expr {$state + $s1}] }
        if {$local >= 22.05} { set state [expr {$state + 20.0}] }
        if {$local >= 25.0} { set state [expr {$state - 0.5 * (min($local, $s2_middle) - 25.0)}] }
        if {$local >= $s2_middle} { set state [expr {$state + [lindex $s2 $cycle]}] }
        if {$local >= $steer_middle} { set state [expr {$state + [lindex $steer $cycle]}] }
        lappend rows [list [expr {$time * 1e-9}] [dict get $control pwm] [dict get $control ppm] \
            [expr {0.75 + $state * $lsb}] 0.75 [dict get $control s1] [dict get $control s2]]
    }
    return $rows
}

# Two cycles of a held sample: S2 and the steering switch open in the first,
# S1 opens after auto-zero in the second, and V(PM) - V(PL) takes a step of
# the given LSB at the given time. An S1 that stays closed leaves no opening.
proc hold_record {step at {s1_opens 1}} {
    set lsb [expr {0.2 / 64}]
    set rows {}
    for {set index 0} {$index <= 8000} {incr index} {
        set time [expr {$index * 0.05}]
        set s1 [expr {$time < 20.0 ? 1.2 : $time < 60.2 ? 0.0 : $time < 220.0 || !$s1_opens ? 1.2 : $time < 220.1 ? 1.2 * (1 - ($time - 220.0) / 0.1) : 0.0}]
        set s2 [expr {$time < 22.0 ? 0.0 : $time < 22.1 ? 1.2 * ($time - 22.0) / 0.1 : $time < 60.0 ? 1.2 : $time < 60.1 ? 1.2 * (1 - ($time - 60.0) / 0.1) : 0.0}]
        set ppm [expr {$time < 60.4 ? 0.0 : $time < 65.4 ? 1.2 : $time < 65.5 ? 1.2 * (1 - ($time - 65.4) / 0.1) : 0.0}]
        set state [expr {5.0 + ($time >= $at ? $step : 0.0)}]
        lappend rows [list [expr {$time * 1e-9}] 0.0 $ppm [expr {0.75 + $state * $lsb}] 0.75 $s1 $s2]
    }
    return $rows
}

# PHASES AND WAVEFORMS
test cycles-1.1 {SW_RST is high from the start and in every cycle} -body {
    cycles::control SW_RST $period 2
} -result "pwl(0 {vdd} 2e-08 {vdd} 2.01e-08 0 2e-07 0 2.001e-07 {vdd} 2.2e-07 {vdd} 2.201e-07 0)"

test cycles-1.2 {the phases keep their share of the cycle at 10 MHz} -body {
    lmap time [cycles::phase SW_COMP 100e-9] { format %.4g $time }
} -result {1.25e-08 8.75e-08}

test cycles-1.3 {SW_INIT is high during SW_RST of the chosen cycles only} -body {
    cycles::control SW_RST $period 3 {1}
} -result "pwl(0 0 2e-07 0 2.001e-07 {vdd} 2.2e-07 {vdd} 2.201e-07 0)"

test cycles-1.4 {a gate level is held through its cycle and changes as the next starts} -body {
    cycles::held {0.15 0.7 0.4} $period
} -result {pwl(0 0.15 2e-07 0.15 2.001e-07 0.7 4e-07 0.7 4.001e-07 0.4)}

test cycles-1.4.1 {a gate curve becomes a behavioural PWL of time} -body {
    cycles::curve {{0 0.3} {1.5e-8 0.45} {2.00000001e-7 0.3}}
} -result {bvnon vnon 0 v=pwl(time, 0, 0.3, 1.5e-08, 0.45, 2.00000001e-07, 0.3)}

test cycles-1.4.2 {a gate curve whose times do not rise fails} -body {
    cycles::curve {{0 0.3} {2e-8 0.45} {2e-8 0.5}}
} -returnCodes error -result {the gate curve's times do not rise at 2e-08}

test cycles-1.4.3 {a garbled gate curve fails} -body {
    list [catch {cycles::curve {{0 0.3} {2e-8 high}}} message] $message [catch {cycles::curve {{0 0.3}}} single] $single
} -result {1 {the gate curve's point '2e-8 high' is not a time and a level} 1 {a gate curve needs two points at least, not 1}}

test cycles-1.4.4 {the behavioural gate gives the PWL source's level between and at its points} -body {
    set folder [heimap::spice_folder [fresh_folder cycles_curve]]
    set points {{0 0.2} {3e-9 0.2} {3.1e-9 0.35} {7.5e-9 0.6} {9e-9 0.25} {2e-8 0.25}}
    set pwl "pwl([join [lmap point $points { join $point }]])"
    heimap::write_file [file join $folder run.sp] "behavioural gate against a PWL source
[cycles::curve $points]
vwhole whole 0 $pwl
rload vnon 0 1k
rwhole whole 0 1k
.control
tran 1e-11 2e-8 0 0.5e-9
let apart = abs(v(vnon) - v(whole))
let most = maximum(apart)
let upper = maximum(v(vnon))
print most upper
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    list [expr {[printed $log most] < 2e-3}] [format %.3f [printed $log upper]]
} -result {1 0.600}

test cycles-1.5 {a control in a cycle outside the run fails} -body {
    cycles::control SW_RST $period 2 {2}
} -returnCodes error -result {cycle 3 lies outside the run of 2 cycles}

test cycles-1.6 {SW_INV is high from 185 to 198 ns} -body {
    cycles::control SW_INV $period 1
} -result "pwl(0 0 1.85e-07 0 1.851e-07 {vdd} 1.98e-07 {vdd} 1.981e-07 0)"

# THE CELL
test cycles-2.1 {the ports are read in the netlist's order across a continuation line} -body {
    cycles::ports ".subckt cscg VDD VSS IBIAS VREF VINIT VNON\n+ SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT\nR1 VDD VSS 1k\n.ends cscg\n" cscg
} -result $whole_ports

test cycles-2.2 {each port is put on its node whatever the order} -body {
    cycles::instance {PPM_OUT PWM_OUT VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV}
} -result {xdut ppm_out pwm_out vdd 0 ibias vref vinit vnon sw_rst sw_init sw_stt sw_comp sw_inv cscg}

test cycles-2.3 {a port that the testbench does not drive fails} -body {
    cycles::instance [concat $whole_ports VDDA]
} -returnCodes error -result {cscg has a port VDDA that the testbench does not drive}

test cycles-2.4 {a missing port fails} -body {
    cycles::instance [lrange $whole_ports 0 end-1]
} -returnCodes error -result {cscg has no port PPM_OUT}

test cycles-2.5 {a netlist without the whole cell fails} -body {
    cycles::ports [heimap::read_file [whole_case rc_cells.spice]] cscg
} -returnCodes error -result {the netlist defines subcircuit cscg 0 times, not once}

test cycles-2.6 {an inner net is probed by its name in the schematic} -body {
    cycles::inner [heimap::read_file [whole_case cscg_standin.spice]] PM
} -result xdut.pm

test cycles-2.7 {after extraction an inner net is probed on one of its pieces} -body {
    cycles::inner ".subckt cscg VDD VSS\nX1 PM__2 g VSS VSS sg13_lv_nmos w=1u l=1u\nX2 PM__1 g VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n" PM
} -result xdut.pm__1

test cycles-2.8 {a net that the cell does not hold fails} -body {
    cycles::inner [heimap::read_file [whole_case cscg_standin.spice]] PQ
} -returnCodes error -result {found no net PQ inside cscg}

# COUNTING PULSES
test cycles-3.1 {zero, one and two pulses per cycle are counted} -body {
    set cycles [cycles::pulses [pulse_record {{{} {}} {{{25 60}} {{60.5 65.5}}} {{{25 40} {70 90}} {{40.5 45.5} {90.5 95.5}}}}] $period 3 1.2]
    list [counts $cycles] [cases::extra_pulses $cycles] [cases::most_pulses $cycles]
} -result {{{0 0} {1 1} {2 2}} 4 2}

test cycles-3.2 {one PWM_OUT and one PPM_OUT pulse in every cycle leave no extra pulse} -body {
    set cycles [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5}}} {{{25 30}} {{30.5 35.5}}}}] $period 2 1.2]
    list [cases::extra_pulses $cycles] [cases::most_pulses $cycles]
} -result {0 1}

test cycles-3.3 {a second PPM_OUT pulse alone counts once} -body {
    cases::extra_pulses [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5} {120 125}}}}] $period 1 1.2]
} -result 1

test cycles-3.4 {a pulse is counted in the cycle in which it starts} -body {
    counts [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5}}} {{{10 30}} {}}}] $period 2 1.2]
} -result {{1 1} {1 0}}

test cycles-3.5 {a cycle without its pulse fails where one is needed} -body {
    cycles::single [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5}}} {{} {}}}] $period 2 1.2] {0 1}
} -returnCodes error -result {cycle 2 holds 0 PWM_OUT pulses, not one}

test cycles-3.6 {a cycle with two pulses fails where one is needed} -body {
    cycles::single [cycles::pulses [pulse_record {{{{25 40} {70 90}} {{40.5 45.5}}}}] $period 1 1.2] {0}
} -returnCodes error -result {cycle 1 holds 2 PWM_OUT pulses, not one}

test cycles-3.7 {a record that starts with PWM_OUT high fails} -body {
    refused { cycles::pulses [pulse_record {{{{0 60}} {{60.5 65.5}}}}] $period 1 1.2 }
} -result {1 REFUSED}

test cycles-3.8 {a pulse that ends after the step on PM fails, since the case then tests nothing} -body {
    cases::before_kick [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5}}} {{{25 148}} {{148.5 153.5}}}}] $period 2 1.2] $period
} -returnCodes error -result {the first PPM_OUT pulse of cycle 2 ends at 153.45 ns, after the step on PM at 150.00 ns}

test cycles-3.9 {pulses that end before the step on PM pass} -body {
    cases::before_kick [cycles::pulses [pulse_record {{{{25 60}} {{60.5 65.5}}} {{{25 110}} {{110.5 115.5}}}}] $period 2 1.2] $period
} -result {}

# PEDESTAL AND FULL SCALE
test cycles-4.1 {the pedestal is the intercept of the two small steps and the full scale the rest} -body {
    lmap value [ramp::full_scale {0.1 0.2 1.0} {22e-9 32e-9 112e-9}] { format %.4f [expr {$value * 1e9}] }
} -result {12.0000 100.0000}

test cycles-4.1.1 {a last step of 0.8 swing is scaled to one swing} -body {
    lmap value [ramp::full_scale {0.1 0.2 0.8} {22e-9 32e-9 92e-9}] { format %.4f [expr {$value * 1e9}] }
} -result {12.0000 100.0000}

test cycles-4.1.2 {a last step no larger than the second, or over one swing, fails} -body {
    list [catch {ramp::full_scale {0.1 0.2 0.2} {22e-9 32e-9 32e-9}}] [catch {ramp::full_scale {0.1 0.2 1.1} {22e-9 32e-9 122e-9}}]
} -result {1 1}

test cycles-4.2 {the widths of the stand-in at tt give its pedestal and full scale} -body {
    lmap value [ramp::full_scale {0.1 0.2 1.0} {20.758e-9 30.778e-9 114.853e-9}] { format %.3f [expr {$value * 1e9}] }
} -result {10.738 104.115}

test cycles-4.3 {steps whose pulses do not grow give no pedestal} -body {
    ramp::full_scale {0.1 0.2 1.0} {22e-9 22e-9 112e-9}
} -returnCodes error -result {the pulse at 0.20 swing (22.000 ns) is no longer than at 0.10 swing (22.000 ns), so no pedestal can be drawn}

test cycles-4.4 {a garbled width fails} -body {
    ramp::full_scale {0.1 0.2 1.0} {22e-9 nan 112e-9}
} -returnCodes error -result {'nan' is not a number}

test cycles-4.5 {a full scale just inside 10% of the prediction passes and one just past fails} -body {
    lmap full {110.6 110.7} {
        set error [bench::error_pct $full 100.61]
        list [format %.3f $error] [expr {$error <= 10}]
    }
} -result {{9.929 1} {10.029 0}}

test cycles-4.6 {the plan sets each step under VREF with SW_INIT after a lead cycle} -body {
    set plan [ramp::plan [heimap::spec::read $default_spec]]
    list [dict get $plan count] [dict get $plan init] [lsort -unique [dict get $plan vnon]]
} -result {4 {0 0.65 1 0.73 2 0.71 3 0.59} 0.15}

# The ramp removes the charge that the step put on PM, so Iramp is C2 swing
# over the full scale even with C1 and PM's parasitics on PM. Sizing on
# C2 + C1 would read 40% high. PM's whole capacitance lies only 4.5% above
# C2, which this tolerance cannot tell apart.
test cycles-4.7 {the tool's Iramp is C2 swing over the full scale of the stand-in's schematic at tt within 5%} -body {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set settings [standin cycles_ramp tt]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] cscg]
    set plan [ramp::plan $spec]
    set rows [cycles::run $settings $spec $ports $period $plan ramp "full scale of the stand-in"]
    set widths [cycles::widths [cycles::single [cycles::pulses $rows $period [dict get $plan count] 1.2] {0 1 2 3}]]
    lassign [ramp::full_scale $ramp::steps [lrange $widths 1 end]] pedestal full
    set side [dict get $cells cscg_sampler c2 w]
    set c2 [heimap::tables::mim tt $side $side]
    set c1 [heimap::tables::mim tt [dict get $cells cscg_ramp c1 w] [dict get $cells cscg_ramp c1 l]]
    set tool [heimap::ramp::current tt $spec [dict get $cells cscg_ramp]]
    set swing [dict get $spec swing]
    list [within $tool [expr {$c2 * $swing / $full}] 0.05] [within $tool [expr {($c2 + $c1) * $swing / $full}] 0.05]
} -result {1 0}

# SUPPLY
test cycles-5.1 {the 16 gate levels span the gate range once each, in an order that is not monotone} -body {
    set spec [heimap::spec::read $default_spec]
    set levels [heimap::supply::levels $spec]
    set sorted [lsort -real $levels]
    list [llength $levels] [lindex $sorted 0] [lindex $sorted end] [llength [lsort -unique $levels]] \
        [expr {$levels ne $sorted && $levels ne [lreverse $sorted]}] [expr {[dict get [supply::plan $spec] vnon] eq $levels}]
} -result {16 0.1500 0.7000 16 1 1}

test cycles-5.2 {the mean of a record is its trapezoid area over the span} -body {
    set rows {{0 0 0 0 0} {1e-9 0 0 2 0} {3e-9 0 0 2 0} {4e-9 0 0 0 0}}
    list [format %.4f [supply::mean $rows 3 0 4e-9]] [format %.4f [supply::mean $rows 3 0.5e-9 3.5e-9]]
} -result {1.5000 1.8333}

test cycles-5.3 {a span outside the record fails} -body {
    supply::mean {{0 0 0 1} {1e-9 0 0 1}} 3 0 2e-9
} -returnCodes error -result {the span 0 to 2e-9 lies outside the run (0 to 1e-9)}

test cycles-5.4 {the sum counts each source with its sign, and a VREF that sinks is said so} -body {
    set delivered {vdd 21.9e-6 vref -5e-6 bias 2e-6}
    list [format %.4g [supply::total $delivered]] [supply::note $delivered]
} -result {1.89e-05 {VREF sinks 5.000 uA on average, which is counted with its sign}}

test cycles-5.5 {a VREF that delivers is said so} -body {
    supply::note {vdd 21.9e-6 vref 12.4e-6 bias 2e-6}
} -result {VREF delivers 12.400 uA on average}

test cycles-5.6 {a missing source fails} -body {
    supply::total {vdd 21.9e-6 vref -5e-6}
} -returnCodes error -result {no mean current of the bias source}

test cycles-5.7 {the bench's sum over 16 cycles of a cell of known currents is the hand calculation} -body {
    set folder [heimap::spice_folder [fresh_folder cycles_supply]]
    set settings [dict create dir $folder header [whole_case supply_header.spice] netlist [whole_case supply_known.spice]]
    set spec [heimap::spec::read $default_spec]
    set plan [supply::plan $spec]
    set ports [cycles::ports [heimap::read_file [dict get $settings netlist]] cscg]
    set rows [cycles::run $settings $spec $ports $period $plan supply "known currents"]
    set delivered [supply::delivered $rows 0 [expr {16 * $period}]]
    set parts [lmap name {vdd vref bias} { format %.4f [expr {[dict get $delivered $name] * 1e6}] }]
    list $parts [within [supply::total $delivered] 18.9e-6 0.001]
} -result {{21.9000 -5.0000 2.0000} 1}

test cycles-5.9 {the source's mean over the 16 levels from the tables agrees with a DC sweep of the device at tt within 2%} -body {
    lassign [default_sizing] spec sampler
    set source [dict get $sampler source]
    set folder [heimap::spice_folder [fresh_folder cycles_source]]
    lassign [dict get $spec gate_range] bottom top
    heimap::write_file [file join $folder run.sp] "source over the gate range
.lib cornerMOSlv.lib mos_tt
.temp 27
XSOURCE d g 0 0 sg13_lv_nmos w=[dict get $source w]u l=[dict get $source l]u ng=[dict get $source nf]
VD d 0 [dict get $spec vref]
VG g 0 $bottom
.control
dc vg $bottom [expr {$top + 1e-6}] [expr {($top - $bottom) / 15.0}]
let current = -i(vd)
let points = length(current)
let average = mean(current)
print points average
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    list [expr {round([printed $log points])}] [within [heimap::supply::source_mean tt $spec $sampler] [printed $log average] 0.02]
} -result {16 1}

test cycles-5.10 {a prediction without the supply current fails} -body {
    bench::prediction [whole_case predicted.json] tt {supply_ua}
} -returnCodes error -match glob -result {*gives no number supply_ua at tt}

# RESTART MARGIN
proc margin_ns {found} {
    list [lindex $found 0] [format %.3f [expr {[lindex $found 1] * 1e9}]]
}

test cycles-6.1 {the least margin is picked, rising order} -body {
    margin_ns [cases::restart_margin {6.1e-9 36e-9 37e-9} 5e-9]
} -result {1 1.100}

test cycles-6.2 {the least margin is picked, falling order} -body {
    margin_ns [cases::restart_margin {37e-9 36e-9 6.1e-9} 5e-9]
} -result {3 1.100}

test cycles-6.3 {a pulse shorter than the window gives a negative margin} -body {
    margin_ns [cases::restart_margin {45e-9 7.3e-9 46e-9} 7.6e-9]
} -result {2 -0.300}

test cycles-6.4 {no pulse after the zero sample fails} -body {
    cases::restart_margin {} 5e-9
} -returnCodes error -result {no pulse followed the zero sample}

test cycles-6.5 {the restart samples at the bottom once and then runs on at the middle of the gate range} -body {
    set plan [cases::restart_plan [heimap::spec::read $default_spec]]
    list [dict get $plan vnon] [dict get $plan init]
} -result {{0.15 0.425 0.425 0.425} {0 0.65}}

# RELEASE STEPS OF THE WHOLE CELL
test cycles-7.1 {the releases of a hand-made record are recovered with their signs within 0.01 LSB} -body {
    set steps [cases::release_steps [release_record 0.4 {-0.7 -0.6} {0.2 0.25}] $period 1.2 [expr {0.2 / 64}]]
    dict map {name step} $steps { expr {abs($step - [dict get {s1 0.4 s2_1 -0.7 steer_1 0.2 s2_2 -0.6 steer_2 0.25} $name]) < 0.01} }
} -result {s1 1 s2_1 1 steer_1 1 s2_2 1 steer_2 1}

test cycles-7.2 {an edge is read from 90% to 10% of the supply} -body {
    lmap time [cases::edge [release_record 0 {0 0} {0 0}] 6 23e-9 1.2 fall] { format %.3f [expr {$time * 1e9}] }
} -result {60.010 60.090}

test cycles-7.3 {a release too near the next edge fails} -body {
    cases::release_timing s1 {20.01e-9 20.09e-9} 21.2e-9
} -returnCodes error -result {the s1 release leaves 0.81 ns before the next edge of the cell, under the 1.0 ns that its step needs}

test cycles-7.4 {the lag stops short of the next edge} -body {
    dict map {key value} [cases::release_timing s1 {20.01e-9 20.09e-9} 22.01e-9] { format %.3f [expr {$value * 1e9}] }
} -result {edge 0.180 lag 1.620}

test cycles-7.6 {a step in the hold is read from the settled sample to the end of SW_INV} -body {
    lassign [cases::hold_step [hold_record 0.3 150.0] $period 1.2 [expr {0.2 / 64}]] hold auto_zero from middle to
    list [format %.4f $hold] [format %.4f $auto_zero] {*}[lmap time [list $from $middle $to] { format %.2f [expr {$time * 1e9}] }]
} -result {0.3000 0.0000 67.99 197.00 219.01}

test cycles-7.6.1 {a step at the next auto-zero counts apart from the hold} -body {
    lrange [lmap value [cases::hold_step [hold_record 0.3 205.0] $period 1.2 [expr {0.2 / 64}]] { format %.4f $value }] 0 1
} -result {0.0000 0.3000}

test cycles-7.7 {a step before the sample settles or after S1 opens is not counted} -body {
    list [lmap value [lrange [cases::hold_step [hold_record 0.3 66.0] $period 1.2 [expr {0.2 / 64}]] 0 1] { format %.4f $value }] \
         [lmap value [lrange [cases::hold_step [hold_record 0.3 219.5] $period 1.2 [expr {0.2 / 64}]] 0 1] { format %.4f $value }]
} -result {{0.0000 0.0000} {0.0000 0.0000}}

test cycles-7.8 {a step just past a quarter LSB keeps its sign, and the figure its size} -body {
    set step [lindex [cases::hold_step [hold_record -0.26 120.0] $period 1.2 [expr {0.2 / 64}]] 0]
    list [format %.4f $step] [expr {abs($step) > 0.25}]
} -result {-0.2600 1}

test cycles-7.9 {a record in which S1 never opens fails} -body {
    cases::hold_step [hold_record 0.3 150.0 0] $period 1.2 [expr {0.2 / 64}]
} -returnCodes error -result {column 5 has no fall through 90% of the supply after 219.000 ns}

test cycles-7.5 {the largest release is picked by size in either order} -body {
    list [sampler::largest_step {s1 0.45 s2_1 3.1 steer_1 -0.18}] [sampler::largest_step {steer_1 -0.18 s2_1 3.1 s1 0.45}] \
         [sampler::largest_step {s1 0.45 steer_1 -0.9}]
} -result {{s2_1 3.1} {s2_1 3.1} {steer_1 -0.9}}

# CPU
test cycles-8.1 {the CPU time per cycle is the total over the cycles simulated} -body {
    set saved [list $bench::cpu $cycles::simulated]
    set bench::cpu 12.0
    set cycles::simulated 8
    cycles::account
    lassign $saved bench::cpu cycles::simulated
} -output "cycles = 8\ncpu_per_cycle_s = 1.5\n"

test cycles-8.2 {a driver that simulated no cycle fails} -body {
    set saved $cycles::simulated
    set cycles::simulated 0
    set status [catch {cycles::account} message]
    set cycles::simulated $saved
    list $status $message
} -result {1 {no cycle was simulated}}

# DRIVERS
# Each driver runs in its own process with the SIGNOFF_ settings given, and
# returns its exit status and the lines of its error output.
proc driver {name settings} {
    set saved [array get ::env SIGNOFF_*]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $settings
    set status [catch {exec tclsh [file join $::project bench $name.tcl] 2>@1} output]
    set output [regsub {\nchild process exited abnormally$} $output {}]
    foreach key [array names ::env SIGNOFF_*] { unset ::env($key) }
    array set ::env $saved
    list $status [llength [split [string trim $output] \n]] [lindex [split [string trim $output] \n] 0]
}

foreach name {ramp supply whole_cases} index {1 2 3} {
    test cycles-9.$index "the $name driver refuses a run without the signoff settings in one line" -body {
        driver $name {}
    } -result {1 1 {error: SIGNOFF_CORNER is not set; run this bench through signoff}}
}

test cycles-9.4 {a garbled supply is refused in one line} -body {
    driver supply [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_DIR [configure -tmpdir] SIGNOFF_HEADER [whole_case supply_header.spice] \
        SIGNOFF_NETLIST [whole_case supply_known.spice] SIGNOFF_VDD 1.2V SIGNOFF_TEMP 27]
} -result {1 1 {error: SIGNOFF_VDD is '1.2V', not a number}}

test cycles-9.5 {a missing netlist is refused in one line} -body {
    driver whole_cases [list SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_DIR [configure -tmpdir] SIGNOFF_HEADER [whole_case supply_header.spice] \
        SIGNOFF_NETLIST [whole_case absent.spice] SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27]
} -result [list 1 1 "error: NETLIST file [whole_case absent.spice] not found"]

cleanupTests

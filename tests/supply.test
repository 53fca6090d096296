source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench supply.tcl]

# FIXTURES

# The figures of one corner as heimap size merges them
proc corner_figures {corner} {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set figures [heimap::sampler::figures $spec [dict get $cells cscg_sampler] $corner]
    set figures [dict merge $figures [heimap::ppm::figures $spec [dict get $cells cscg_ppm] $corner]]
    dict merge $figures [heimap::comparator::figures $spec [dict get $cells cscg_comparator] [dict get $cells cscg_ramp] \
        [dict get $cells cscg_sampler] [dict get $cells windows $corner] $corner]
}

proc default_sizes {} {
    dict remove [default_cells] spec windows
}

# Made-up currents for the weighting at 5 MHz: auto-zero 20 uA, rest 10 uA,
# hold 15 uA, and two cycles, the second cut at the end of the ramp window
set phases [heimap::spec::phases {update_rate_mhz 5}]
set steady {auto_zero 20e-6 rest 10e-6 hold 15e-6}
set short {pulse 50e-9 start_charge 40e-15 ramp_charge 600e-15 event_charge 30e-15}
set long {pulse 160e-9 start_charge 30e-15 ramp_charge 1400e-15 event_charge 10e-15}

# Per cycle: 400 fC of auto-zero and 225 fC of hold (15 uA over 185 to
# 200 ns). The short cycle ends its ramp at 75 ns and rests 110 ns, 1100 fC;
# the long one is cut at 175 ns and rests 10 ns, 100 fC.
set short_fc [expr {400 + 40 + 600 + 1100 + 30 + 225}]
set long_fc [expr {400 + 30 + 1400 + 100 + 10 + 225}]
set hand_ua [expr {($short_fc + $long_fc) / 400.0}]

proc microamps {parts} {
    dict map {name value} $parts { format %.4f [expr {$value * 1e6}] }
}

# The comparator alone at a corner through auto-zero, the step at SW_STT,
# the ramp, the decision with PM pulled under VREF by the drop that S1
# takes during the sample, and the hold. The bias line comes from the
# prototype bias copy and OUT drives one gate of the logic on a supply of
# its own. PM is a source: the first run finds each crossing on a ramp that
# runs to the end of the window, and the second stops the ramp 0.3 ns after
# it, where the latch would. Returns {widths drops measured_mean}.
proc comparator_transient {corner steps drops} {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set figures [corner_figures $corner]
    set folder [heimap::spice_folder [fresh_folder comparator_supply_$corner]]
    heimap::netlist::write cscg_comparator [dict get $cells cscg_comparator] [file join $folder comparator.spice] test
    set c [heimap::corners::get $corner]
    set vdd [dict get $c vdd]
    set vref [dict get $spec vref]
    set period 200e-9
    set slope [expr {[dict get $figures slope_pm_mv_ns] * 1e6}]
    set window [expr {[dict get $figures dt_ns] * 1e-9}]
    set count [llength $steps]
    set bias [heimap::supply::bias_devices [default_sizes]]
    set cards [list [heimap::netlist::instance diode {ibias ibias 0 0} [dict get $cells cscg_ramp bias_n]] \
        [heimap::netlist::instance copy {pbias ibias 0 0} [dict get $bias copy_n]] \
        [heimap::netlist::instance source_diode {pbias pbias vbias vbias} [dict get $bias source_diode_p]] \
        [heimap::netlist::instance source {nbias pbias vbias vbias} [dict get $bias source_p]] \
        [heimap::netlist::instance nbias_diode {nbias nbias 0 0} [dict get $bias diode_n]] \
        [heimap::netlist::instance c1 {pr pm} [dict get $cells cscg_ramp c1]] \
        [heimap::netlist::instance gate_n {load out 0 0} [heimap::device sg13_lv_nmos 0.5 0.13]] \
        [heimap::netlist::instance gate_p {load out vload vload} [heimap::device sg13_lv_pmos 0.5 0.13]]]
    set ends [lrepeat $count 165e-9]
    foreach pass {find stop} {
        set points [list 0 $vref]
        foreach step $steps drop $drops end $ends index [cycles::indices $count] {
            set base [expr {$index * $period}]
            set top [expr {$vref + $step}]
            lappend points [expr {$base + 22e-9}] $vref [expr {$base + 22.1e-9}] $top [expr {$base + 25e-9}] $top \
                [expr {$base + $end}] [expr {$top - $slope * ($end - 25e-9)}] \
                [expr {$base + $end + 0.3e-9}] [expr {$vref - $drop}] [expr {$base + $end + 0.3e-9 + $window}] [expr {$vref - $drop}] \
                [expr {$base + $end + 0.6e-9 + $window}] $vref
        }
        heimap::write_file [file join $folder run.sp] "comparator alone at $corner
.lib cornerMOSlv.lib mos_[dict get $c process]
.lib cornerCAP.lib cap_[dict get $c cap]
.temp [dict get $c temp]
.param vdd=$vdd
.include comparator.spice
XCOMPARATOR pr sw_rst sw_inv out nbias vcomparator 0 cscg_comparator
[join $cards \n]
VCOMPARATOR vcomparator 0 {vdd}
VBIAS vbias 0 {vdd}
VLOAD vload 0 {vdd}
IBIAS vbias ibias [dict get $spec ibias_ua]u
VPM pm 0 pwl([join [lmap value $points {format %.6g $value}]])
VSW_RST sw_rst 0 [cycles::control SW_RST $period $count]
VSW_INV sw_inv 0 [cycles::control SW_INV $period $count]
.options reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
tran 10p [expr {$count * $period}] 0 0.2n
wrdata run.txt v(out) i(vcomparator)
.endc
.end
"
        heimap::run_spice $folder [file join $folder run.sp]
        set rows [bench::read_columns [file join $folder run.txt] {v(out) i(vcomparator)}]
        set rises [lmap crossing [bench::crossings $rows 1 [expr {$vdd / 2.0}]] {
            expr {[lindex $crossing 1] ? [lindex $crossing 0] : [continue]}
        }]
        set ends [lmap index [cycles::indices $count] {
            set base [expr {$index * $period}]
            set found [lmap time $rises { expr {$time > $base + 25e-9 && $time < $base + 165e-9 ? $time : [continue]} }]
            if {![llength $found]} { error "no crossing in cycle [expr {$index + 1}]" }
            expr {[lindex $found 0] - $base + 0.3e-9}
        }]
    }
    set mean [expr {-[supply::mean $rows 2 $period [expr {$count * $period}]]}]
    list [lmap end [lrange $ends 1 end] { expr {$end - 25e-9} }] [lrange $drops 1 end] $mean
}

# PHASE EDGES
test supply-1.1 {the timing budget's shares come from its edges} -body {
    list $heimap::spec::start_share $heimap::spec::hold_share
} -result {0.125 0.065}

test supply-1.2 {the phase edges keep their shares of the cycle at 10 MHz} -body {
    dict map {name time} [heimap::spec::phases {update_rate_mhz 10}] { format %.4g [expr {$time * 1e9}] }
} -result {auto_zero_end 10 start 11 compare 12.5 window_end 87.5 hold 92.5 hold_end 99 cycle 100}

# PHASE WEIGHTING
test supply-2.1 {the weighting of made-up currents over a short and a cut cycle is the hand calculation} -body {
    set parts [heimap::comparator::weigh $phases $steady [list $short $long]]
    list [microamps $parts] [format %.4f $hand_ua]
} -result {{auto_zero 2.0000 start 0.1750 ramp 5.0000 rest 3.1000 hold 1.1250 total 11.4000} 11.4000}

test supply-2.2 {the cycles weigh the same in the other order} -body {
    microamps [heimap::comparator::weigh $phases $steady [list $long $short]]
} -result {auto_zero 2.0000 start 0.1750 ramp 5.0000 rest 3.1000 hold 1.1250 total 11.4000}

test supply-2.3 {a ramp that ends at the window's end leaves the rest that a longer one does} -body {
    set at_end [dict replace $long pulse 150e-9]
    list [microamps [heimap::comparator::weigh $phases $steady [list $at_end]]] \
         [microamps [heimap::comparator::weigh $phases $steady [list $long]]]
} -result {{auto_zero 2.0000 start 0.1500 ramp 7.0000 rest 0.5500 hold 1.1250 total 10.8250} {auto_zero 2.0000 start 0.1500 ramp 7.0000 rest 0.5500 hold 1.1250 total 10.8250}}

test supply-2.4 {a missing steady current fails} -body {
    heimap::comparator::weigh $phases [dict remove $steady hold] [list $short]
} -returnCodes error -result {the comparator's hold current is missing or not a number}

test supply-2.5 {a garbled charge of a cycle fails} -body {
    heimap::comparator::weigh $phases $steady [list [dict replace $short ramp_charge fast]]
} -returnCodes error -result {a cycle of the comparator's current has no number ramp_charge}

test supply-2.6 {no cycle at all fails} -body {
    heimap::comparator::weigh $phases $steady {}
} -returnCodes error -result {no cycle to weigh the comparator's current over}

# BIAS COPY AND SWITCHING
test supply-4.1 {the bias copy's two currents agree with an operating point of its devices at tt within 1%} -body {
    set cells [default_cells]
    set sizes [default_sizes]
    set bias [heimap::supply::bias_devices $sizes]
    set folder [heimap::spice_folder [fresh_folder bias_copy]]
    heimap::write_file [file join $folder op.sp] "bias copy
.lib cornerMOSlv.lib mos_tt
.temp 27
[heimap::netlist::instance diode {ibias ibias 0 0} [dict get $cells cscg_ramp bias_n]]
[heimap::netlist::instance copy {pbias ibias 0 0} [dict get $bias copy_n]]
[heimap::netlist::instance source_diode {pbias pbias vdd vdd} [dict get $bias source_diode_p]]
[heimap::netlist::instance source {nbias pbias vdd vdd} [dict get $bias source_p]]
[heimap::netlist::instance nbias_diode {nbias nbias 0 0} [dict get $bias diode_n]]
VDD vdd 0 1.2
VSUPPLY supply 0 1.2
IBIAS supply ibias 2u
.control
op
print -i(vdd) v(nbias)
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder op.sp]]
    regexp -line {^-i\(vdd\) = (\S+)} $log -> current
    regexp -line {^v\(nbias\) = (\S+)} $log -> nbias
    set tool [heimap::supply::bias_copy [dict get $cells spec] $sizes tt]
    list [within [dict get $tool supply] $current 0.01] [expr {abs([dict get $tool nbias] - $nbias) < 1e-3}]
} -result {1 1}

# The prototype logic drives S1, S2, PWM_OUT and the sampler's control
# inverters through two cycles of the timing budget, with a decision at 65 ns
# and OUT falling 10 ns later. The second cycle is measured. The factor was
# measured on the prototype, so the sized logic is left out of the sizes.
test supply-4.3 {the stated factor of the gating logic at tt and the PPM generator's charge agree with a transient of the prototype logic} -body {
    set cells [default_cells]
    set sizes [dict remove [default_sizes] cscg_logic]
    set spec [dict get $cells spec]
    set folder [heimap::spice_folder [fresh_folder logic_charge]]
    regexp {\.subckt cscg_logic .*?\.ends cscg_logic} [heimap::read_file [file join $project tests cases cscg_standin.spice]] logic
    set netlist [list $logic]
    foreach cell {cscg_sampler cscg_ramp cscg_ppm} {
        heimap::netlist::write $cell [dict get $cells $cell] [file join $folder $cell.spice] test
        lappend netlist [heimap::read_file [file join $folder $cell.spice]]
    }
    set period 200e-9
    set out [cycles::pwl 0 [list {65e-9 {vdd}} {75e-9 0} [list [expr {$period + 65e-9}] {vdd}] [list [expr {$period + 75e-9}] 0]]]
    heimap::write_file [file join $folder run.sp] "logic charge
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd=1.2
[join $netlist \n]
XLOGIC sw_rst sw_stt sw_comp out pwm s1 s2 vlogic 0 cscg_logic
XSAMPLER 0 ppm s1 s2 pl pm vref vsampler 0 cscg_sampler
XRAMP ibias pwm pm pr vramp 0 cscg_ramp
XPPM pwm ppm vppm 0 cscg_ppm
VLOGIC vlogic 0 {vdd}
VSAMPLER vsampler 0 {vdd}
VRAMP vramp 0 {vdd}
VPPM vppm 0 {vdd}
VREF vref 0 [dict get $spec vref]
VPL pl 0 [dict get $spec vref]
VPR pr 0 0.6
IBIAS vramp ibias [dict get $spec ibias_ua]u
VSW_RST sw_rst 0 [cycles::control SW_RST $period 2]
VSW_STT sw_stt 0 [cycles::control SW_STT $period 2]
VSW_COMP sw_comp 0 [cycles::control SW_COMP $period 2]
VOUT out 0 $out
.options reltol=1e-4
.control
tran 10p [expr {2 * $period}] 0 0.2n
meas tran logic integ i(vlogic) from=$period to=[expr {2 * $period}]
meas tran sampler integ i(vsampler) from=$period to=[expr {2 * $period}]
meas tran ppm integ i(vppm) from=$period to=[expr {2 * $period}]
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    set charge [expr {-[printed $log logic] - [printed $log sampler]}]
    set factor [expr {$charge / ([heimap::supply::driven_capacitance tt $sizes] * 1.2)}]
    list [within [dict get $heimap::supply::logic_factor tt] $factor 0.02] [within [heimap::supply::ppm_charge tt $sizes] [expr {-[printed $log ppm]}] 0.06]
} -result {1 1}

# THE COMPARATOR
test supply-5.1 {the comparator's mean current agrees with a transient of the cell alone through its phases at tt within 3%} -body {
    set cells [default_cells]
    lassign [comparator_transient tt {0.02 0.01 0.05 0.12 0.20} {0.0 0.0 0.02 0.04 0.01}] widths drops measured
    set vdd 1.2
    set load [expr {0.5 * [heimap::supply::capacitance tt sg13_lv_nmos cgg_w $vdd 0.13] + 0.5 * [heimap::supply::capacitance tt sg13_lv_pmos cgg_w $vdd 0.13]}]
    set bias [heimap::supply::bias_copy [dict get $cells spec] [default_sizes] tt]
    set predicted [heimap::comparator::supply_current [dict get $cells spec] [dict get $cells cscg_comparator] $bias tt \
        [corner_figures tt] [lmap width $widths drop $drops { list $width $drop }] $load]
    list [llength $widths] [within [expr {[dict get $predicted comparator_supply_ua] * 1e-6}] $measured 0.03]
} -result {4 1}

test supply-5.2 {the tool's supply is the sum of its parts with IBIAS counted once} -body {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set figures [corner_figures tt]
    set supply [heimap::supply::figures $spec [default_sizes] tt $figures]
    set parts [expr {[dict get $supply comparator_supply_ua] + [dict get $figures iramp_ua] + [dict get $supply bias_supply_ua] +
        [dict get $supply source_supply_ua] + [dict get $supply ppm_supply_ua] + [dict get $supply logic_supply_ua]}]
    format %.6f [expr {[dict get $supply supply_ua] - $parts}]
} -result 2.000000

test supply-5.3 {the supply bench's first pulse comes from SW_INIT and each later one from the sample before it} -body {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set figures [corner_figures tt]
    set pulses [heimap::supply::pulses tt $spec [dict get $cells cscg_sampler] $figures]
    set samples [heimap::supply::samples tt $spec [dict get $cells cscg_sampler] $figures]
    set pedestal [dict get $figures restart_pulse_ns]
    set full [dict get $figures full_scale_ns]
    list [llength $pulses] [format %.3f [expr {[lindex $pulses 0 0] * 1e9 - $pedestal - 0.5 * $full}]] \
        [format %.3f [expr {[lindex $pulses 5 0] * 1e9 - $pedestal - $full * [lindex $samples 4 1] / [dict get $spec swing]}]]
} -result {16 0.000 0.000}

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

# PWL steps in ns
proc steps {start pairs edge} {
    set points [list 0 $start]
    set level $start
    foreach {time next} $pairs {
        lappend points ${time}n $level [format %.4gn [expr {$time + $edge}]] $next
        set level $next
    }
    return "pwl([join $points])"
}

# TRUTH-TABLE TESTBENCH

# In the first of three cycles OUT is still high after auto-zero, as at
# ff, and rises twice more after the crossing. The third has no crossing.
variable truth_out {20.3 0 80 1 84 0 90 1 96 0 130 1 175 0 300 1 304 0 320 1 375 0 570 1 572 0}

# Read 1 ns after each edge, and 6.5 ns after a crossing, once S2 has opened
variable truth_times {10 21 23.5 26 60 81 86.5 91 97 131 166 210 221 226 301 306.5 321 426 560 566 571 590}

# Real loads on their own supply
proc truth_deck {name corner} {
    variable truth_out
    variable truth_times
    set folder [fresh_folder $name]
    file mkdir $folder
    lassign [default_sizing] spec sampler
    heimap::netlist::write cscg_logic [heimap::logic::size $spec $sampler] [file join $folder cscg_logic.spice] test
    set vdd [heimap::corners::get $corner vdd]
    set half [expr {$vdd / 2.0}]
    set rst {}
    set stt {}
    set comp {}
    foreach base {0 200 400} {
        if {$base > 0} { lappend rst $base $vdd }
        lappend rst [expr {$base + 20}] 0
        lappend stt [expr {$base + 22}] $vdd [expr {$base + 165}] 0
        lappend comp [expr {$base + 25}] $vdd [expr {$base + 165}] 0
    }
    set out [lmap {time level} $truth_out { list $time [expr {$level * $vdd}] }]
    set finds {}
    foreach time $truth_times {
        foreach node {pwm s1 s2} {
            set tag [string map {. p} "${node}_$time"]
            lappend finds "meas tran $tag find v($node) at=${time}n"
        }
    }
    cell_deck $name $corner "
.include cscg_logic.spice
VDD vdd 0 $vdd
VRST sw_rst 0 [steps $vdd $rst 0.1]
VSTT sw_stt 0 [steps 0 $stt 0.1]
VCOMP sw_comp 0 [steps 0 $comp 0.1]
VOUT out 0 [steps $vdd [join $out] 0.2]
XLOGIC sw_rst sw_stt sw_comp out pwm s1 s2 sample vdd 0 cscg_logic
VLOAD vload 0 $vdd
VREF vref 0 0.75
VPL pl 0 0.75
VPM pm 0 0.75
VNON vnon 0 0
IBIAS vload ibias 2u
RPR pr 0 1g
XSAMPLER vnon ppm s1 s2 pl pm vref vload 0 cscg_sampler
XRAMP ibias pwm pm pr vload 0 cscg_ramp
XPPM sample ppm vload 0 cscg_ppm
CPWM_OUT pwm 0 10f
CPPM_OUT ppm 0 10f
.control
tran 10p 600n 0 20p
[join $finds \n]
meas tran pwm_blocked max v(pwm) from=82n to=200n
meas tran pwm_stray max v(pwm) from=567n to=600n
meas tran set_pwm trig v(sw_comp) val=$half rise=1 td=224n targ v(pwm) val=$half rise=1 td=224n
meas tran reset_s2 trig v(out) val=$half rise=1 td=299n targ v(s2) val=$half fall=1 td=299n
meas tran reset_s1 trig v(out) val=$half rise=1 td=299n targ v(s1) val=$half rise=1 td=299n
meas tran reset_pwm trig v(out) val=$half rise=1 td=299n targ v(pwm) val=$half fall=1 td=299n
meas tran reset_ppm trig v(out) val=$half rise=1 td=299n targ v(ppm) val=$half rise=1 td=299n
meas tran overrange_s2 trig v(sw_stt) val=$half fall=1 td=564n targ v(s2) val=$half fall=1 td=564n
meas tran overrange_s1 trig v(sw_stt) val=$half fall=1 td=564n targ v(s1) val=$half rise=1 td=564n
meas tran overrange_pwm trig v(sw_stt) val=$half fall=1 td=564n targ v(pwm) val=$half fall=1 td=564n
meas tran overrange_ppm trig v(sw_stt) val=$half fall=1 td=564n targ v(ppm) val=$half rise=1 td=564n
meas tran supply avg i(vdd) from=200n to=400n
.endc"
}

# Deck at tt, run once
proc truth_log {} {
    if {![info exists ::truth_log]} { set ::truth_log [truth_deck logic_truth tt] }
    return $::truth_log
}

# Logic level of a reading
proc level {log name vdd} {
    set v [printed $log $name]
    expr {$v > 0.9 * $vdd ? 1 : ($v < 0.1 * $vdd ? 0 : "x")}
}

# LOGIC
test logic-1.1 {the latch's truth table at tt: set, reset, blocked, re-armed and overrange, as PWM S1 S2 at fixed times} -body {
    set log [truth_log]
    set rows {}
    foreach time $truth_times {
        set tag [string map {. p} $time]
        lappend rows "$time [level $log pwm_$tag 1.2][level $log s1_$tag 1.2][level $log s2_$tag 1.2]"
    }
    join $rows \n
} -result {10 010
21 000
23.5 001
26 101
60 101
81 011
86.5 010
91 010
97 010
131 010
166 010
210 010
221 000
226 101
301 011
306.5 010
321 010
426 101
560 101
566 010
571 010
590 010}

test logic-1.2 {OUT rising again while SW_COMP is high, or after the window, gives no second PWM pulse} -body {
    set log [truth_log]
    list [expr {[printed $log pwm_blocked] < 0.05}] [expr {[printed $log pwm_stray] < 0.05}]
} -result {1 1}

test logic-1.3 {at the crossing S1 closes, then PWM falls, then S2 opens and the sample starts} -body {
    set log [truth_log]
    set order [lmap name {reset_s1 reset_pwm reset_s2 reset_ppm} { printed $log $name }]
    list [expr {[lsort -real $order] eq $order}] [expr {[lindex $order 0] > 0 && [lindex $order end] < 10e-9}]
} -result {1 1}

# The schematic has no wiring on the slow node, where the tool counts the
# PPM generator's extracted 4.4 fF, so it runs some 10% faster.
test logic-1.3.1 {S2 opens after S1 closes by the tool's delay-stage delay within 15% at tt} -body {
    set log [truth_log]
    set gap [expr {([printed $log reset_s2] - [printed $log reset_s1]) * 1e9}]
    set cells [default_cells]
    set figures [heimap::logic::figures [dict get $cells spec] [dict get $cells cscg_logic] [dict get $cells cscg_sampler] tt]
    list [within $gap [dict get $figures s2_delay_ns] 0.15] [expr {[dict get $figures s2_delay_ns] >= [dict get $figures s2_settling_ns]}]
} -result {1 1}

test logic-1.4 {without a crossing the fall of SW_STT opens S2 and closes S1 before PWM falls} -body {
    set log [truth_log]
    set order [lmap name {overrange_s2 overrange_s1 overrange_pwm} { printed $log $name }]
    list [expr {[lsort -real $order] eq $order}] [expr {[lindex $order 0] > 0 && [lindex $order end] < 1e-9}]
} -result {1 1}

test logic-1.4.1 {without a crossing the sample starts only after S1 has closed} -body {
    set log [truth_log]
    expr {[printed $log overrange_ppm] > [printed $log overrange_s1]}
} -result 1

test logic-1.5 {PWM follows SW_COMP within half a nanosecond at tt} -body {
    set delay [printed [truth_log] set_pwm]
    expr {$delay > 0 && $delay < 0.5e-9}
} -result 1

# The tool's constant was measured on the same devices and loads.
test logic-1.6 {the logic's supply current over a plain cycle is the tool's at tt within 10%} -body {
    set measured [expr {-[printed [truth_log] supply] * 1e6}]
    set cells [default_cells]
    set predicted [dict get [heimap::logic::figures [dict get $cells spec] [dict get $cells cscg_logic] [dict get $cells cscg_sampler] tt] logic_supply_ua]
    within $measured $predicted 0.1
} -result 1

# INIT SWITCH
proc init_sizing {} {
    if {![info exists ::init_sizing]} {
        set cells [default_cells]
        set spec [dict get $cells spec]
        set figures [heimap::sampler::all_figures $spec [dict get $cells cscg_sampler]]
        set ::init_sizing [list $spec $figures [heimap::init::size $spec $figures]]
    }
    return $::init_sizing
}

# Next narrower drawable width
proc narrower {width} {
    set trial [expr {$width - 0.01}]
    while {[dict get [heimap::device sg13_lv_nmos $trial 0.13] w] >= $width - 1e-9} {
        set trial [expr {$trial - 0.01}]
    }
    dict get [heimap::device sg13_lv_nmos $trial 0.13] w
}

test init-1.1 {the switch is equal in its halves, and the next narrower width that can be drawn fails the settling rule} -body {
    lassign [init_sizing] spec figures sizes
    set width [dict get $sizes init_n w]
    list [expr {$width eq [dict get $sizes init_p w]}] [heimap::init::settles $spec $figures $width] \
        [heimap::init::settles $spec $figures [narrower $width]]
} -result {1 1 0}

test init-1.2 {the settling time is the RC of C2 and Cpl through the gate at the worst VINIT, times ln 256} -body {
    lassign [init_sizing] spec figures sizes
    set width [dict get $sizes init_n w]
    set corner ss
    set least {}
    for {set mv 550} {$mv <= 750} {incr mv 5} {
        set g [heimap::sampler::tg_conductance $corner 1.08 [expr {$mv / 1000.0}] $width $width]
        if {$least eq {} || $g < $least} { set least $g }
    }
    set load [expr {([dict get $figures $corner c2_ff] + [dict get $figures $corner cpl_ff]) * 1e-15}]
    set hand [expr {$load / $least * log(256.0) * 1e9}]
    within [dict get [heimap::init::figures $spec $sizes [dict get $figures $corner] $corner] init_settle_ns] $hand 1e-6
} -result 1

# Slowest levels of the rule and the transient
test init-1.3 {a transient of the tool's width at ss settles PL within a quarter LSB in a quarter of auto-zero} -body {
    lassign [init_sizing] spec figures sizes
    set folder [fresh_folder init_settling]
    file mkdir $folder
    heimap::netlist::write cscg_init $sizes [file join $folder cscg_init.spice] test
    set lines {}
    set finds {}
    set index 0
    foreach level {0.55 0.565 0.58 0.6} {
        foreach side {1 -1} {
            incr index
            lappend lines "VSTART$index start$index 0 [expr {$level + $side * 0.2}]" \
                "SPRE$index pl$index start$index precharge 0 precharge_switch" \
                "VINIT$index vinit$index 0 $level" \
                "XS$index 0 0 0 0 pl$index pm vref vdd 0 cscg_sampler" \
                "XI$index sw_init vinit$index pl$index vdd 0 cscg_init"
            lappend finds "meas tran pl$index find v(pl$index) at=11n" "let error$index = abs(pl$index - $level)" "print error$index"
        }
    }
    set log [cell_deck init_settling ss ".include cscg_init.spice
VDD vdd 0 1.08
VREF vref 0 0.75
VPM pm 0 0.75
VCONTROL sw_init 0 pwl(0 0 6n 0 6.1n 1.08)
VPRECHARGE precharge 0 pwl(0 1.08 5n 1.08 5.1n 0)
.model precharge_switch sw vt=0.54 vh=0.05 ron=10 roff=1e15
[join $lines \n]
.control
tran 5p 12n 0 10p
[join $finds \n]
.endc"]
    set errors {}
    for {set k 1} {$k <= $index} {incr k} { lappend errors [printed $log error$k] }
    set worst [tcl::mathfunc::max {*}$errors]
    expr {$worst < 0.2 / 256.0 && $worst > 0}
} -result 1

# BIAS MIRROR
test bias-1.1 {the copy and the comparator's diode take the ramp's diode as sized} -body {
    set ramp [dict get [default_cells] cscg_ramp]
    set sizes [heimap::bias::size $ramp]
    list [expr {[dict get $sizes copy_n] eq [dict get $ramp bias_n]}] [expr {[dict get $sizes diode_n] eq [dict get $ramp bias_n]}] \
        [dict get $sizes source_p w] [dict get $sizes source_p l]
} -result {1 1 2.00 4.00}

# 5 mV moves the comparator's sinks by about 4% at the diode's gm/ID.
test bias-1.2 {NBIAS stands within 5 mV of the ramp diode's gate at tt, and within 2 mV of the tool's figure} -body {
    set cells [default_cells]
    set sizes [heimap::bias::size [dict get $cells cscg_ramp]]
    set folder [fresh_folder bias_op]
    file mkdir $folder
    heimap::netlist::write cscg_bias $sizes [file join $folder cscg_bias.spice] test
    set log [cell_deck bias_op tt ".include cscg_bias.spice
VDD vdd 0 1.2
IB vdd ibias 2u
VEN en 0 1.2
VPM pm 0 0.85
RPR pr 0 1g
XR ibias en pm pr vdd 0 cscg_ramp
XB ibias nbias vdd 0 cscg_bias
.control
op
let nbias = v(nbias)
let offset = v(nbias) - v(ibias)
print nbias
print offset
.endc"]
    set predicted [dict get [heimap::bias::figures [dict get $cells spec] $sizes [dict get $cells cscg_ramp] tt] nbias]
    list [expr {abs([printed $log offset]) < 5e-3}] [expr {abs([printed $log nbias] - $predicted) < 2e-3}]
} -result {1 1}

# REFUSALS
test logic-2.1 {sizes of the logic without a device are refused by the writer} -body {
    heimap::netlist::write cscg_logic [dict remove [heimap::logic::size {*}[default_sizing]] open_armed_p] [file join [fresh_folder logic_short] cscg_logic.spice] test
} -returnCodes error -result {sizes of cscg_logic hold no device open_armed_p}

test logic-2.2 {sizes of the init switch without a device are refused by the layout} -body {
    heimap::layout::script cscg_init [dict remove [heimap::init::devices 10.0] init_inverter_p]
} -returnCodes error -result {sizes of cscg_init hold no device init_inverter_p}

test logic-2.3 {a finger of the logic under the least width is refused by the layout} -body {
    set sizes [heimap::logic::size {*}[default_sizing]]
    dict set sizes pwm_s1_n w 0.40
    heimap::layout::script cscg_logic $sizes
} -returnCodes error -match glob -result {layout of pwm_s1_n: a finger of 0.40 um is under the 0.5 um*}

test logic-2.4 {ramp sizes without the bias diode are refused by the bias mirror} -body {
    heimap::bias::size [dict remove [dict get [default_cells] cscg_ramp] bias_n]
} -returnCodes error -result {sizes of cscg_ramp hold no device bias_n}

test logic-2.5 {sampler figures without Cpl are refused by the init sizing} -body {
    lassign [init_sizing] spec figures sizes
    heimap::init::size $spec [dict set figures tt cpl_ff garbled]
} -returnCodes error -result {the sampler's figures at tt give no number cpl_ff}

test logic-2.6 {a load that no width settles stops the sizing at the width limit on the settling invariant} -body {
    lassign [init_sizing] spec figures sizes
    foreach corner [dict keys $figures] { dict set figures $corner c2_ff 50000.0 }
    set sizes [heimap::init::size $spec $figures]
    set all [dict map {corner one} $figures { heimap::init::figures $spec $sizes $one $corner }]
    list [dict get $sizes init_n w] [llength [heimap::init::judge $all]] [lindex [heimap::init::judge $all] 0]
} -match glob -result {40.00 3 {invariant settling violated at tt: the SW_INIT switch settles PL to a quarter LSB in * ns at VINIT * V, over the 5.00 ns of a quarter of auto-zero}}

test logic-2.7 {a garbled sizes file is refused before the logic is written} -body {
    set into [fresh_folder logic_garbled]
    set sizes [makeFile "cscg_logic \{started_rst_n \{w 0.5" logic_garbled_sizes.tcl]
    lassign [run_heimap netlist -sizes $sizes -into $into] status output errors
    list $status [string match "*is not a Tcl dict*" $errors] [file exists $into]
} -result {1 1 0}

cleanupTests

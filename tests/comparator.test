source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc cells_at {corner} {
    set cells [default_cells]
    heimap::comparator::figures [dict get $cells spec] [dict get $cells cscg_comparator] [dict get $cells cscg_ramp] \
        [dict get $cells cscg_sampler] [dict get $cells windows $corner] $corner
}

# The bias diode of the ramp cell biases the comparator, as in the whole cell.
proc bias_lines {} {
    list "VDD vdd 0 1.2" "IB vdd nbias 2u" "VREF vref 0 0.75" \
        "XR nbias 0 vref prr vdd 0 cscg_ramp" "VPRR prr 0 0.65"
}

# RAMP
test ramp-1 {Iramp is C2 times the swing over the full-scale width, against the closed-form figure} -body {
    set c2 [expr {1.5e-15 * 18.2 * 18.2 + 40e-18 * 4 * 18.2}]
    set hand [expr {$c2 * 0.2 / 100e-9}]
    list [format %.4f [expr {$hand * 1e6}]] [within [heimap::ramp::target_current [dict get [default_cells] spec] 18.2] $hand 0.001]
} -result {0.9995 1}

test ramp-2 {the mirror is trimmed to the target current at tt within its 10 nm step} -body {
    set cells [default_cells]
    set target [heimap::ramp::target_current [dict get $cells spec] [dict get $cells cscg_sampler c2 w]]
    within [expr {[dict get [cells_at tt] iramp_ua] * 1e-6}] $target 0.01
} -result 1

# The ramp removes from PM the charge that the step put there. PM here also
# carries 60 fF to ground and PR 20 fF, which the full-scale width must not
# see. Two ideal switches of the testbench hold PM and PR until PL steps.
test ramp-3 {the full-scale width of a transient with C1 and PM parasitics matches C2 swing / Iramp, not the whole PM capacitance} -body {
    set cells [default_cells]
    set figures [cells_at tt]
    set side [dict get $cells cscg_sampler c2 w]
    set log [cell_deck ramp_full_scale tt "VDD vdd 0 1.2
IB vdd ibias 2u
XR ibias en pm pr vdd 0 cscg_ramp
XC2 pl pm cap_cmim w=${side}u l=${side}u
CPM pm 0 60f
CPR pr 0 20f
VPL pl 0 pwl(0 0.55 1n 0.55 1.1n 0.75)
VEN en 0 pwl(0 0 20n 0 20.05n 1.2)
VHOLD hold 0 pwl(0 1.2 0.5n 1.2 0.55n 0)
VREF vref 0 0.75
VPRA pra 0 0.65
SPM pm vref hold 0 hold_switch
SPR pr pra hold 0 hold_switch
.model hold_switch sw(vt=0.6 vh=0.1 ron=100 roff=1e14)
.control
tran 20p 160n
meas tran back when v(pm)=0.75 fall=1 td=21n
let width = back - 20.05e-9
print width
.endc"]
    set width [expr {[printed $log width] * 1e9}]
    set whole [expr {([dict get $figures c_pm_ff] + 60.0 + 20.0) * 1e-15 * 0.2 / ([dict get $figures iramp_ua] * 1e-6) * 1e9}]
    list [within $width [dict get $figures full_scale_ns] 0.03] [expr {abs($whole / $width - 1.0) > 0.1}]
} -result {1 1}

# COMPARATOR AGAINST SECOND SIMULATIONS
# The tables' interpolation at 4 um leaves some 3% on the sink current.
test comparator-1 {the auto-zero current and level at tt against an operating point of the schematic} -body {
    set figures [cells_at tt]
    set log [cell_deck comparator_auto_zero tt "[join [bias_lines] \n]
VRST rst 0 1.2
X1 pr rst 0 out nbias vdd 0 cscg_comparator
.control
op
let trip_current = abs(@n.x1.xinput_p.nsg13_lv_pmos\[ids\])
let level = v(pr)
print trip_current level
.endc"]
    list [within [expr {[printed $log trip_current] * 1e6}] [dict get $figures trip_ua] 0.05] \
         [expr {abs([printed $log level] - [dict get $figures v_az]) < 0.005}]
} -result {1 1}

test comparator-2 {the trip point and the white input noise at tt against a sweep and a noise run of the schematic} -body {
    set figures [cells_at tt]
    set log [cell_deck comparator_trip tt "[join [bias_lines] \n]
VPR pr 0 dc 0.6 ac 1
X1 pr 0 0 out nbias vdd 0 cscg_comparator
.control
dc VPR 0.3 1.0 0.0002
meas dc trip find v(pr) when v(out)=0.6 fall=1
let trip_v = trip
print trip_v
alter VPR dc = trip_v
option sparse
noise v(x1.p1) VPR dec 20 1e6 1e10
setplot noise1
let band = inoise_spectrum\[20,60\]
let floor = minimum(band)
print floor
.endc"]
    list [expr {abs([printed $log trip_v] - [dict get $figures pr_cross]) < 0.005}] \
         [within [dict get $figures density_nv] [expr {[printed $log floor] * 1e9}] 0.05]
} -result {1 1}

# RESTART INVARIANT AT ITS LIMIT
proc restart_case {changes} {
    set all {}
    foreach corner [heimap::corners::names] {
        dict set all $corner {restart_pulse_ns 12.0 window_ns 5.0 q_at_compare 1.2 out_trip 0.6}
    }
    dict for {key value} $changes { dict set all ss $key $value }
    heimap::comparator::judge $all
}

foreach {name changes count} {
    inside      {restart_pulse_ns 10.01 window_ns 8.0}      0
    past        {restart_pulse_ns 9.99 window_ns 8.0}       1
    armed       {q_at_compare 0.61}                    0
    unarmed     {q_at_compare 0.59}                    1
} {
    test comparator-limit-$name "the restart invariant ($name)" -body {
        llength [restart_case $changes]
    } -result $count
}

test comparator-3 {a violation names the invariant, the corner and the pulse} -body {
    restart_case {restart_pulse_ns 7.0 window_ns 8.0}
} -result {{invariant restart violated at ss: a zero sample gives a 7.00 ns pulse, under 1.25 times the 8.00 ns window}}

# The default windows leave the offset sink at its least width, so the rule
# is made to bind with windows 2.5 times as long.
test comparator-4 {where the restart rule binds, the offset sink one step narrower than sized breaks it} -body {
    set cells [default_cells]
    set spec [dict get $cells spec]
    set ramp [dict get $cells cscg_ramp]
    set sampler [dict get $cells cscg_sampler]
    set windows [dict map {corner window} [dict get $cells windows] { expr {2.5 * $window} }]
    set sizes [heimap::comparator::size $spec $ramp $sampler $windows]
    set offset [dict get $sizes offset_n w]
    set judged {}
    foreach width [list $offset [expr {$offset - $heimap::comparator::offset_step}]] {
        set trial [heimap::comparator::devices $spec $ramp $width [dict get $sizes load_n w]]
        set all {}
        dict for {corner window} $windows {
            dict set all $corner [heimap::comparator::figures $spec $trial $ramp $sampler $window $corner]
        }
        lappend judged [llength [heimap::comparator::judge $all]]
    }
    list [expr {$offset > 0.5}] [lindex $judged 0] [expr {[lindex $judged 1] > 0}]
} -result {1 0 1}

# PICKS
test comparator-5 {the widest passing load is picked in either order, and the narrowest when none passes} -body {
    set below_two [list apply {{w} { expr {$w <= 2.0} }}]
    list [heimap::comparator::widest {0.5 1.0 2.0 3.0} $below_two] [heimap::comparator::widest {3.0 2.0 1.0 0.5} $below_two] \
         [heimap::comparator::widest {3.0 1.0 2.0} [list apply {{w} { return 0 }}]]
} -result {2.0 2.0 1.0}

test comparator-6 {the default sizing keeps the decision quasi-static at the signed corners} -body {
    set ratios {}
    foreach corner [heimap::corners::signed] {
        lappend ratios [expr {[dict get [cells_at $corner] quasi_static] >= $heimap::comparator::quasi_static}]
    }
    return $ratios
} -result {1 1 1}

# REFUSALS
test comparator-7 {a bias current that the diode cannot carry within the tables stops the tool with one line naming ibias_ua} -body {
    set into [fresh_folder huge_bias]
    lassign [run_heimap size -into $into [spec_with huge_bias.tcl {ibias_ua 2000}]] status output errors
    list $status [llength [split $errors \n]] [string match "heimap: specification: ibias_ua 2000 *" $errors] [file exists $into]
} -result {1 1 1 0}

test comparator-8 {a window too long for the comparator's offset stops the tool on the restart invariant} -body {
    set into [fresh_folder long_window]
    lassign [run_heimap size -into $into [spec_with long_window.tcl {window_ns 30}]] status output errors
    list $status [string match "invariant restart violated at *" [lindex [split $errors \n] 0]] [file exists [file join $into sizes.tcl]]
} -result {3 1 0}

cleanupTests

source [file join [file dirname [file normalize [info script]]] helpers.tcl]

proc figures_at {corner} {
    lassign [default_sizing] spec sizes
    heimap::sampler::figures $spec $sizes $corner
}

# One corner's figures with some replaced, all others comfortably inside
proc judged {corner changes} {
    set all {}
    foreach name [heimap::corners::names] {
        dict set all $name {sat_margin_mv 120 reach 1.5 injection_lsb {s1 0.3 s2 0.3 steer 0.3}}
    }
    dict for {key value} $changes {
        dict set all $corner $key $value
    }
    heimap::sampler::judge $all
}

# DEFAULT SPECIFICATION
test sampler-1 {the default specification passes every invariant and prints the tables of the PPM generator, the sampler, the comparator, the init switch with the bias mirror, the supply, the comparator's phases and the timing budget at every corner} -body {
    set into [fresh_folder default_size]
    lassign [run_heimap size -into $into] status output errors
    set corners [lmap line [split $output \n] {lindex $line 0}]
    list $status [expr {[lsearch -all -inline -regexp $corners {^(tt|ss|ff|ss_cold|ff_hot)$}] eq [concat {*}[lrepeat 7 [heimap::corners::names]]]}] \
        [file exists [file join $into sizes.tcl]] [file exists [file join $into predicted.json]]
} -result {0 1 1 1}

# INVARIANTS AT THEIR LIMITS
set limits {
    headroom_inside    ss     {sat_margin_mv 50.1}                   0
    headroom_past      ss     {sat_margin_mv 49.9}                   1
    crossing_inside    ff_hot {sat_margin_mv 0.1}                    0
    crossing_past      ff_hot {sat_margin_mv -0.1}                   1
    crossing_headroom  ff_hot {sat_margin_mv 30}                     0
    reach_inside       ss_cold {reach 1.2001}                        0
    reach_past         ss_cold {reach 1.1999}                        1
    release_inside     ff     {injection_lsb {s1 0.999 s2 0.3 steer 0.3}} 0
    release_past       ff     {injection_lsb {s1 0.3 s2 0.3 steer 1.001}} 1
}
foreach {name corner changes count} $limits {
    test sampler-limit-$name "the invariant check at $name" -body {
        llength [judged $corner $changes]
    } -result $count
}

test sampler-2 {a violation names its invariant and corner} -body {
    concat [judged ss {sat_margin_mv 49.9}] [judged ff {injection_lsb {s1 1.5 s2 0 steer 0}}]
} -match glob -result {{invariant saturation violated at ss:*headroom rule} {invariant injection violated at ff: s1 releases 1.50 LSB*}}

test sampler-3 {S1 and the steering switch one step narrower than sized fall just past the headroom rule} -body {
    lassign [default_sizing] spec sizes
    set narrower [heimap::sampler::layout_sizes [dict get $sizes source w] [expr {[dict get $sizes s1_n w] - 0.1}] \
        [dict get $sizes s2_n w] [dict get $sizes c2 w]]
    set past [heimap::sampler::violations $spec $narrower]
    list [llength [heimap::sampler::violations $spec $sizes]] [expr {[llength $past] > 0}] \
        [llength [lsearch -all -inline -not -glob $past {invariant saturation violated at *headroom rule}]]
} -result {0 1 0}

# VREF comes down with the wider swing, so that PM stays 100 mV under the
# lowest supply and only the lower headroom rule breaks.
test sampler-4 {a specification past the headroom rule stops the tool with status 3} -body {
    set into [fresh_folder wide_swing]
    lassign [run_heimap size -into $into [spec_with wide_swing.tcl {vref 0.66 swing 0.32}]] status output errors
    list $status [string match "invariant saturation violated at *" [lindex [split $errors \n] 0]] [file exists [file join $into sizes.tcl]]
} -result {3 1 0}

# PICKS
test sampler-5 {the least and greatest picks in both orders} -body {
    list [heimap::least {a 1.3 b 1.2}] [heimap::least {a 1.2 b 1.3}] \
         [heimap::greatest {a 1.3 b 1.2}] [heimap::greatest {a 1.2 b 1.3}]
} -result {{b 1.2} {a 1.2} {a 1.3} {b 1.3}}

test sampler-6 {the source width gives a least reach of 1.2 over the corners, within its 10 nm step} -body {
    set reaches {}
    foreach corner [heimap::corners::names] {
        dict set reaches $corner [dict get [figures_at $corner] reach]
    }
    lassign [heimap::least $reaches] corner least
    lassign [default_sizing] spec sizes
    set step [expr {1.2 * 0.01 / [dict get $sizes source w]}]
    list $corner [expr {$least >= 1.2 && $least < 1.2 + $step}]
} -result {ss_cold 1}

# AGAINST HAND CALCULATIONS AND SECOND SIMULATIONS
test sampler-7 {kT/C on C2 at tt against the hand figure, times the switches' noise factor} -body {
    set c2 [expr {1.5e-15 * 18.2 * 18.2 + 40e-18 * 4 * 18.2}]
    set hand [expr {sqrt(1.380649e-23 * 300.15 / $c2) * 1e6}]
    set figures [figures_at tt]
    list [format %.2f $hand] [within [dict get $figures ktc_uv] [expr {$hand * sqrt([dict get $figures ktc_factor])}] 0.002]
} -result {91.06 1}

test sampler-8 {S1's release at ff against half the channel charge from a direct operating point} -body {
    lassign [default_sizing] spec sizes
    set figures [figures_at ff]
    set vdd 1.32
    set vref [dict get $spec vref]
    set nmos [direct_op ff sg13_lv_nmos [expr {$vdd - $vref}] 0 0.13 $vref]
    set pmos [direct_op ff sg13_lv_pmos $vref 0 0.13 [expr {$vdd - $vref}]]
    set qn [expr {[dict get $nmos cgg] * ([expr {$vdd - $vref}] - [dict get $nmos vth])}]
    set qp [expr {[dict get $pmos cgg] * ($vref - [dict get $pmos vth])}]
    set width [dict get $sizes s1_n w]
    set hand [expr {$width * max($qn, $qp) / 2.0 / ([dict get $figures c2_ff] * 1e-15) / (0.2 / 64)}]
    within [dict get $figures injection_lsb s1] $hand 0.05
} -result 1

test sampler-9 {the peak current at ss against a direct operating point} -body {
    lassign [default_sizing] spec sizes
    set direct [direct_op ss sg13_lv_nmos 0.70 0.75 1.0 0]
    within [dict get [figures_at ss] peak_ua] [expr {[dict get $direct ids] * [dict get $sizes source w] * 1e6}] 0.03
} -result 1

# The tool takes each switch's conductance at zero VDS, so it overstates the
# drop a little. A schematic transient of the sized cell must agree within 30%.
test sampler-10 {drop and margin at ss against a transient of the schematic} -body {
    lassign [default_sizing] spec sizes
    set folder [heimap::spice_folder [file join $scratch_root sampler_transient]]
    heimap::netlist::write cscg_sampler $sizes [file join $folder cell.spice] test
    heimap::write_file [file join $folder run.sp] "sampler at the lowest PL
.lib cornerMOSlv.lib mos_ss
.lib cornerCAP.lib cap_wcs
.temp 125
.include cell.spice
VDD vdd 0 1.08
VREF vref 0 0.75
VNON vnon 0 0.70
VS1 s1 0 1.08
VS2 s2 0 pwl(0 1.08 2n 1.08 2.1n 0)
VPPM ppm 0 pwl(0 0 3n 0 3.1n 1.08)
X1 vnon ppm s1 s2 pl pm vref vdd 0 cscg_sampler
.save v(pl) v(pm) v(x1.sd) @n.x1.xsource.nsg13_lv_nmos\[vdss\]
.control
tran 10p 30n
let state = v(pm) - v(pl)
meas tran sd find v(x1.sd) when state=0.2
meas tran saturation find @n.x1.xsource.nsg13_lv_nmos\[vdss\] when state=0.2
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    foreach name {sd saturation} {
        regexp -line "^$name\\s*=\\s*(\\S+)" $log -> $name
    }
    set figures [figures_at ss]
    # the drop of S1 is VREF - V(PM) and the steering's is V(PL) - V(sd)
    set simulated_drop [expr {0.75 - $sd - 0.2}]
    set simulated_margin [expr {($sd - $saturation) * 1e3}]
    list [within [expr {[dict get $figures drop_s1_mv] + [dict get $figures drop_steer_mv]}] [expr {$simulated_drop * 1e3}] 0.3] \
         [within [dict get $figures sat_margin_mv] $simulated_margin 0.3]
} -result {1 1}

# The tool's estimate comes from its own release transient of the cell as
# drawn, which counts the channel charge, both gate overlaps, the wiring and
# the delay of the cell's inverter between the two gates. This deck opens S1
# alone in the schematic.
test sampler-11 {S1's release estimate at tt lies within a factor of 2 of a transient of the schematic} -body {
    lassign [default_sizing] spec sizes
    set folder [heimap::spice_folder [file join $scratch_root sampler_release]]
    heimap::netlist::write cscg_sampler $sizes [file join $folder cell.spice] test
    heimap::write_file [file join $folder run.sp] "S1 opening while S2 holds PL at VREF
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include cell.spice
VDD vdd 0 1.2
VREF vref 0 0.75
VNON vnon 0 0.15
VPPM ppm 0 0
VS2 s2 0 1.2
VS1 s1 0 pwl(0 1.2 4n 1.2 4.1n 0)
X1 vnon ppm s1 s2 pl pm vref vdd 0 cscg_sampler
.save v(pl) v(pm)
.control
tran 5p 8n
let state = v(pm) - v(pl)
meas tran before find state at=3.9n
meas tran after find state at=7.9n
.endc
.end
"
    set log [heimap::run_spice $folder [file join $folder run.sp]]
    regexp -line {^before\s*=\s*(\S+)} $log -> before
    regexp -line {^after\s*=\s*(\S+)} $log -> after
    set simulated [expr {abs($after - $before) / (0.2 / 64)}]
    set figures [figures_at tt]
    set sample [expr {[dict get $figures dt_ns] * 1e-9 / [dict get $figures reach]}]
    set estimate [dict get [heimap::release::estimates [heimap::release::steps $spec $sizes tt $sample]] s1]
    list [format %.2f $estimate] [format %.2f $simulated] [expr {$simulated < 2 * $estimate && $estimate < 2 * $simulated}]
} -match glob -result {* * 1}

# RELEASE ESTIMATES
test sampler-12 {the release steps are read from the transient's log in LSB} -body {
    set log "s1_before = 0.0\ns1_after = 0.003125\ns2_before = 0.01\ns2_after = 0.00375\n"
    lmap {name value} [heimap::release::read_steps $log {s1 s2} 0.003125] { format "%s %.3f" $name $value }
} -result {{s1 1.000} {s2 -2.000}}

test sampler-13 {a release transient that printed no number fails} -body {
    heimap::release::read_steps "s1_before = 0.0\ns1_after = nan\n" {s1} 0.003125
} -returnCodes error -result {the release transient printed no s1_after}

test sampler-14 {a release transient that printed nothing fails} -body {
    heimap::release::read_steps "" {s1} 0.003125
} -returnCodes error -result {the release transient printed no s1_before}

test sampler-15 {the steering release is the larger of its two levels, either order} -body {
    list [dict get [heimap::release::estimates {s1 0.2 s2 -0.3 steer_vref -0.6 steer_low 0.4} 1.0] steer] \
         [dict get [heimap::release::estimates {s1 0.2 s2 -0.3 steer_vref 0.4 steer_low -0.6} 1.0] steer] \
         [dict get [heimap::release::estimates {s1 0.2 s2 -0.3 steer_vref 0.4 steer_low -0.6} 1.0] s2]
} -result {0.6 0.6 0.3}

test sampler-15.1 {the estimates carry the tool's margin of a tenth} -body {
    lmap {name value} [heimap::release::estimates {s1 0.2 s2 -0.3 steer_vref 0.4 steer_low -0.6}] { format "%s %.3f" $name $value }
} -result {{s1 0.220} {s2 0.330} {steer 0.660}}

test sampler-16 {estimates without one of the releases fail} -body {
    heimap::release::estimates {s1 0.2 s2 -0.3 steer_vref 0.4}
} -returnCodes error -result {no steer_low release was measured}

# NOISE ON C2
# Gates of 1 and 3 kOhm with factors 1.85 and 1.0 weigh (1.85 + 3) / 4
test sampler-17 {the loop's noise factor weighs gates in series by resistance, in both orders} -body {
    list [format %.4f [heimap::sampler::loop_noise_factor {{1e-3 1.85} {3.333333e-4 1.0}}]] \
         [format %.4f [heimap::sampler::loop_noise_factor {{3.333333e-4 1.0} {1e-3 1.85}}]] \
         [format %.4f [heimap::sampler::loop_noise_factor {{2e-4 1.3}}]]
} -result {1.2125 1.2125 1.3000}

test sampler-18 {a gate's noise factor weighs its halves by conductance, against .noise of a gate at ff} -body {
    # At ff the NMOS carries over a quarter of the conductance at VREF
    lassign [heimap::sampler::tg_noise ff 1.32 0.75 1.0 1.0] conductance factor
    set simulated [direct_noise_factor ff 1.0 1.0 0.75]
    list [expr {$simulated < 1.75}] [within $factor $simulated 0.01]
} -result {1 1}

test sampler-19 {a gate that conducts just above zero closes the loop, and one at zero fails} -body {
    list [format %.2f [heimap::sampler::loop_noise_factor {{1e-15 1.85} {1e-3 1.0}}]] \
         [catch {heimap::sampler::loop_noise_factor {{0 1.85} {1e-3 1.0}}} message] $message \
         [catch {heimap::sampler::loop_noise_factor {}} message] $message
} -result {1.85 1 {a switch in the kT/C loop has conductance 0, so it closes no loop} 1 {the kT/C loop holds no switch}}

# The tool leaves out the junctions on PL and PM, which add some 2 fF in
# series to C2, and takes each half's conductance per width from a 1 um
# device between body rows 0.45 V apart. Together they leave 0.5% at tt and
# 1.0% at ff, where the NMOS carries most, so the limit is 2%.
foreach corner {tt ff} {
    test sampler-20-$corner "the predicted noise on C2 at $corner against .noise of the schematic within 2%" -body {
        lassign [default_sizing] spec sizes
        set c [heimap::corners::get $corner]
        set vdd [dict get $c vdd]
        set folder [heimap::spice_folder [file join $scratch_root sampler_ktc_$corner]]
        heimap::netlist::write cscg_sampler $sizes [file join $folder cell.spice] test
        heimap::write_file [file join $folder run.sp] "kT/C on C2 with S1 and S2 closed
.lib cornerMOSlv.lib mos_[dict get $c process]
.lib cornerCAP.lib cap_[dict get $c cap]
.temp [dict get $c temp]
.include cell.spice
VDD vdd 0 $vdd
VREF vref 0 [dict get $spec vref] ac 1
VNON vnon 0 [lindex [dict get $spec gate_range] 1]
VPPM ppm 0 0
VS1 s1 0 $vdd
VS2 s2 0 $vdd
X1 vnon ppm s1 s2 pl pm vref vdd 0 cscg_sampler
.control
option sparse
noise v(x1.xc2.1,pm) vref dec 20 1 100e9
setplot noise2
print onoise_total
.endc
.end
"
        set simulated [expr {[printed [heimap::run_spice $folder [file join $folder run.sp]] onoise_total] * 1e6}]
        within [dict get [figures_at $corner] ktc_uv] $simulated 0.02
    } -result 1
}

# DAMAGED TABLES
test sampler-21 {a noise factor of zero in the tables stops the prediction} -setup {
    default_sizing
    damaged_tables factor_zero {regsub -all -line {^([0-9].*\t)[^\t]+$} $text {\10}} sg13_lv_pmos
} -body {
    figures_at tt
} -cleanup restore_tables -returnCodes error -result {the tables give sg13_lv_pmos a noise factor of 0 at tt, VGS 0.75 V, which no channel has}

test sampler-22 {a noise factor just above zero passes} -setup {
    default_sizing
    damaged_tables factor_tiny {regsub -all -line {^([0-9].*\t)[^\t]+$} $text {\11e-9}} sg13_lv_pmos
} -body {
    set factor [dict get [figures_at tt] ktc_factor]
    expr {$factor > 0 && $factor < 0.1}
} -cleanup restore_tables -result 1

test sampler-23 {a table without the noise factor column stops the prediction} -setup {
    default_sizing
} -body {
    damaged_tables factor_absent {regsub -all -line {\t[^\t]*$} $text ""} sg13_lv_pmos
    figures_at tt
} -cleanup restore_tables -returnCodes error -match glob -result {*sg13_lv_pmos.tsv has columns*}

# The bench's steps on the extracted cell of one signoff run stand in for a
# run of the bench here, which would need the extraction.
test sampler-24 {the release estimate is at least the extracted step at tt, ss and ff, and within 1.5 times it at tt} -body {
    lassign [default_sizing] spec sizes
    set measured [dict create]
    foreach line [split [heimap::read_file [file join $project tests fixtures extracted_release_steps.txt]] \n] {
        if {$line eq "" || [string match #* $line] || [string match corner* $line]} continue
        lassign $line corner s1 s2 vref low
        dict set measured $corner [heimap::release::estimates [dict create s1 $s1 s2 $s2 steer_vref $vref steer_low $low] 1.0]
    }
    set faults {}
    dict for {corner steps} $measured {
        set figures [figures_at $corner]
        set sample [expr {[dict get $figures dt_ns] * 1e-9 / [dict get $figures reach]}]
        set estimate [heimap::release::estimates [heimap::release::steps $spec $sizes $corner $sample]]
        dict for {name step} $steps {
            set value [dict get $estimate $name]
            if {$value < $step} { lappend faults [format "%s %s %.2f under %.2f" $corner $name $value $step] }
            if {$corner eq "tt" && $value > 1.5 * $step} { lappend faults [format "%s %s %.2f over 1.5 times %.2f" $corner $name $value $step] }
        }
    }
    return $faults
} -result {}

cleanupTests

namespace eval heimap::comparator {
    variable input_length  0.13
    variable switch_length 0.13
    variable load_length   1.0
    # I1 runs at six times the bias current, from sinks of the bias diode's
    # length and current density.
    variable current_ratio 6
    variable input_width   1.0
    variable load_widths   {0.5 1.0 1.5 2.0 3.0 4.0}
    # The decision must be quasi-static: P1 spends this many of its time
    # constants in its linear range before it crosses, so that the noise of
    # the decision is that of the operating point.
    variable quasi_static  4.0
    variable offset_step   0.1
    variable small         {n 0.5 p 0.5}
    # The restoring inverter switches near the auto-zero level of P1, so that
    # P1 falls below it soon after auto-zero.
    variable restore       {n 0.5 p 2.5 ln 0.13 lp 0.13}
    variable output        {n 0.5 p 1.0}
    variable bias_cap      {w 10.0 l 4.0 finger 5.0}
    # Wiring as extracted from the first layout of the cell: 9 fF on P1 and
    # 4.6 fF on the offset sink's drain, which the closed switch puts on P1,
    # 2.6 fF on q and 2.8 fF on PR
    variable p1_wiring     13.5e-15
    variable q_wiring      2.6e-15
    variable pr_wiring     2.8e-15
    # A zero sample must give a pulse this many times the sampling window.
    variable restart_margin 1.25
    # The noise trajectory starts this far above the trip point, where P1 is
    # held at its low rail, as in the noise bench.
    variable noise_start   0.06
    # Phases at 5 MHz in ns: auto-zero ends, the ramp starts, the hold starts
    # and ends
    variable phases        {auto_zero 20 compare 25 hold 175 hold_end 198}
    variable grid_step     0.01
}

# DEVICE CURRENTS

proc heimap::comparator::nmos {corner quantity vgs vds l {vsb 0}} {
    heimap::tables::lookup $corner sg13_lv_nmos $quantity $vgs $vds $l $vsb
}

proc heimap::comparator::pmos {corner quantity vsg vsd l {vbs 0}} {
    heimap::tables::lookup $corner sg13_lv_pmos $quantity $vsg $vsd $l $vbs
}

# Current of the input PMOS with PR and P1 given
proc heimap::comparator::input_current {state pr p1} {
    variable input_length
    set vdd [dict get $state vdd]
    expr {[dict get $state input_w] * [pmos [dict get $state corner] id_w [expr {$vdd - $pr}] [expr {max(0.0, $vdd - $p1)}] $input_length]}
}

# NMOS current minus PMOS current of an inverter with input vin and output
# vout
proc heimap::comparator::inverter_imbalance {corner vdd wn wp ln lp vin vout} {
    expr {$wn * [nmos $corner id_w $vin $vout $ln] - $wp * [pmos $corner id_w [expr {$vdd - $vin}] [expr {$vdd - $vout}] $lp]}
}

# An inverter's currents, transconductance, output conductance, channel noise
# and gate-drain overlap at input vin and output vout, as
# {nmos_current pmos_current gm gds noise overlap}
proc heimap::comparator::inverter_point {corner vdd wn wp ln lp vin vout} {
    set vsg [expr {$vdd - $vin}]
    set vsd [expr {$vdd - $vout}]
    set in [expr {$wn * [nmos $corner id_w $vin $vout $ln]}]
    set ip [expr {$wp * [pmos $corner id_w $vsg $vsd $lp]}]
    list $in $ip \
        [expr {$in * [nmos $corner gm_id $vin $vout $ln] + $ip * [pmos $corner gm_id $vsg $vsd $lp]}] \
        [expr {$wn * [nmos $corner gds_w $vin $vout $ln] + $wp * [pmos $corner gds_w $vsg $vsd $lp]}] \
        [expr {$wn * [nmos $corner sid_w $vin $vout $ln] + $wp * [pmos $corner sid_w $vsg $vsd $lp]}] \
        [expr {$wn * [nmos $corner cgdol_w $vin $vout $ln] + $wp * [pmos $corner cgdol_w $vsg $vsd $lp]}]
}

# Output of the restoring inverter for an input p
proc heimap::comparator::inverter_output {corner vdd wn wp p ln lp} {
    heimap::solve [list apply {{corner vdd wn wp ln lp p q} {
        heimap::comparator::inverter_imbalance $corner $vdd $wn $wp $ln $lp $p $q
    }} $corner $vdd $wn $wp $ln $lp $p] 0.0 $vdd 0.0 "restoring inverter output at $corner"
}

# Switching point of an inverter, where its output equals its input
proc heimap::comparator::inverter_trip {corner vdd wn wp} {
    variable switch_length
    heimap::solve [list apply {{corner vdd wn wp length v} {
        heimap::comparator::inverter_imbalance $corner $vdd $wn $wp $length $length $v $v
    }} $corner $vdd $wn $wp $switch_length] 0.05 [expr {$vdd - 0.05}] 0.0 "inverter switching point at $corner"
}

# THE P1 NODE

# Sink current, conductance, noise and capacitance of P1 on a grid of its
# voltage, with the input PMOS and the restoring inverter's gate-drain
# overlap left out, since both move with PR and q.
proc heimap::comparator::node_grid {corner sizes vbias} {
    variable grids
    set key [list $corner $vbias {*}[lmap name {sink_n offset_n restore_n restore_p load_n offset_switch_n s0_n s0_p hold_n input_p} {dict get $sizes $name}]]
    if {[info exists grids] && [dict exists $grids $key]} { return [dict get $grids $key] }
    set grid [make_grid $corner $sizes $vbias]
    dict set grids $key $grid
    return $grid
}

proc heimap::comparator::make_grid {corner sizes vbias} {
    variable grid_step
    variable switch_length
    variable load_length
    variable p1_wiring
    set vdd [heimap::corners::get $corner vdd]
    set lb [dict get $sizes sink_n l]
    set sinks [expr {[dict get $sizes sink_n w] + [dict get $sizes offset_n w]}]
    set wn2 [dict get $sizes restore_n w]
    set wp2 [dict get $sizes restore_p w]
    set ln2 [dict get $sizes restore_n l]
    set lp2 [dict get $sizes restore_p l]
    set load [dict get $sizes load_n w]
    set grid {}
    for {set p 0.0} {$p <= $vdd - 0.05 + 1e-9} {set p [expr {$p + $grid_step}]} {
        set sink [expr {$sinks * [nmos $corner id_w $vbias $p $lb]}]
        set gds [expr {$sinks * [nmos $corner gds_w $vbias $p $lb]}]
        set noise [expr {$sinks * [nmos $corner sid_w $vbias $p $lb]}]
        set q [inverter_output $corner $vdd $wn2 $wp2 $p $ln2 $lp2]
        set gates [expr {$wn2 * ([nmos $corner cgg_w $p $q $ln2] + [nmos $corner cgsol_w $p $q $ln2]) +
                         $wp2 * ([pmos $corner cgg_w [expr {$vdd - $p}] [expr {$vdd - $q}] $lp2] + [pmos $corner cgsol_w [expr {$vdd - $p}] [expr {$vdd - $q}] $lp2])}]
        set capacitor [expr {$load * ([nmos $corner cgg_w $p 0 $load_length] + [nmos $corner cgdol_w $p 0 $load_length] + [nmos $corner cgsol_w $p 0 $load_length])}]
        set junctions [expr {$sinks * ([nmos $corner cjd_w 0 $p $lb] + [nmos $corner cgdol_w $vbias $p $lb]) +
            ([dict get $sizes offset_switch_n w] + [dict get $sizes s0_n w] + [dict get $sizes hold_n w]) * [nmos $corner cjd_w 0 $p $switch_length] +
            [dict get $sizes s0_p w] * [pmos $corner cjd_w 0 [expr {$vdd - $p}] $switch_length] +
            [dict get $sizes input_p w] * [pmos $corner cjd_w 0 [expr {$vdd - $p}] [dict get $sizes input_p l]]}]
        lappend grid [list $p $sink $gds $noise $q [expr {$capacitor + $gates + $junctions + $p1_wiring}]]
    }
    return $grid
}

# A grid row interpolated at p
proc heimap::comparator::at {grid p} {
    variable grid_step
    set index [expr {max(0, min([llength $grid] - 2, int(floor($p / $grid_step))))}]
    set low [lindex $grid $index]
    set high [lindex $grid [expr {$index + 1}]]
    set share [expr {max(0.0, min(1.0, ($p - [lindex $low 0]) / $grid_step))}]
    lmap a $low b $high { expr {$a + $share * ($b - $a)} }
}

# P1 where the output inverter switches: the restoring inverter's output
# meets the output inverter's switching point there.
proc heimap::comparator::crossing_level {state grid} {
    set target [dict get $state out_trip]
    set previous {}
    foreach row $grid {
        lassign $row p sink gds noise q
        if {$previous ne {} && [lindex $previous 4] >= $target && $q < $target} {
            lassign $previous p0 - - - q0
            return [expr {$p0 + ($target - $q0) / ($q - $q0) * ($p - $p0)}]
        }
        set previous $row
    }
    heimap::fail "the restoring inverter never passes the output inverter's switching point at [dict get $state corner]"
}

# TRAJECTORY

# P1 and the restoring inverter's output q follow PR(t) from t_start until q
# falls through the output inverter's switching point. The gate-drain overlap
# of the restoring inverter couples the two nodes, which is how its gain
# loads P1 as far as q can follow. The covariance of the two nodes is carried
# along with the kit's channel noise densities of the input PMOS, the sinks
# and the restoring inverter. A linearly implicit Euler step keeps the stiff
# q node stable. The decision is read at P1, whose noise and slope at the
# switching time give the spread, because q's lumped capacitance holds the
# output inverter's full Miller multiplication and filters too much.
# Returns {time p1_at_ramp_start q_at_ramp_start sigma_p1 slope_p1}.
proc heimap::comparator::trajectory {state grid pr_function p_start q_start t_start} {
    variable input_length
    set corner [dict get $state corner]
    set vdd [dict get $state vdd]
    set trip [dict get $state out_trip]
    set wn2 [dict get $state restore_n]
    set wp2 [dict get $state restore_p]
    set ln2 [dict get $state restore_n_l]
    set lp2 [dict get $state restore_p_l]
    set c_q [dict get $state c_q]
    set feedback [dict get $state feedback]
    set t $t_start
    set p $p_start
    set q $q_start
    set p_ramp $p_start
    set q_ramp $q_start
    lassign {0.0 0.0 0.0} v11 v12 v22
    set armed 0
    set step_limit 20000
    for {set step 0} {$step < $step_limit} {incr step} {
        set pr [{*}$pr_function $t]

        # Currents and small-signal terms at this point
        lassign [at $grid $p] - sink gds_s noise_s - c_static
        set vsg [expr {$vdd - $pr}]
        set vsd [expr {max(0.0, $vdd - $p)}]
        set w [dict get $state input_w]
        set input [expr {$w * [pmos $corner id_w $vsg $vsd $input_length]}]
        set gds_p [expr {$w * [pmos $corner gds_w $vsg $vsd $input_length]}]
        set noise_p [expr {$w * [pmos $corner sid_w $vsg $vsd $input_length]}]
        set qn [expr {min(max($q, 0.0), $vdd)}]
        lassign [inverter_point $corner $vdd $wn2 $wp2 $ln2 $lp2 $p $qn] in2 ip2 gm2 go2 noise2 cm

        # M dx/dt = F with M = [[c11 -cm] [-cm c22]], and J = dF/dx
        set c11 [expr {$c_static + $cm}]
        set c22 [expr {$c_q + $cm}]
        set det [expr {$c11 * $c22 - $cm * $cm}]
        lassign [list [expr {$c22 / $det}] [expr {$cm / $det}] [expr {$cm / $det}] [expr {$c11 / $det}]] m11 m12 m21 m22
        set f1 [expr {$input - $sink}]
        set f2 [expr {$ip2 - $in2}]
        set g1 [expr {$gds_p + $gds_s + $feedback}]
        set a11 [expr {-$m11 * $g1 - $m12 * $gm2}]
        set a12 [expr {-$m12 * $go2}]
        set a21 [expr {-$m21 * $g1 - $m22 * $gm2}]
        set a22 [expr {-$m22 * $go2}]

        set dt [expr {min(0.2e-9, max(0.02e-9, 0.05 * $c11 / $g1))}]
        if {$t < 0 && $t + $dt > 0} { set dt [expr {max(1e-13, -$t)}] }

        # Phi = (I - dt A)^-1
        set b11 [expr {1.0 - $dt * $a11}]
        set b12 [expr {-$dt * $a12}]
        set b21 [expr {-$dt * $a21}]
        set b22 [expr {1.0 - $dt * $a22}]
        set bd [expr {$b11 * $b22 - $b12 * $b21}]
        lassign [list [expr {$b22 / $bd}] [expr {-$b12 / $bd}] [expr {-$b21 / $bd}] [expr {$b11 / $bd}]] p11 p12 p21 p22

        # Large-signal step
        set r1 [expr {$m11 * $f1 + $m12 * $f2}]
        set r2 [expr {$m21 * $f1 + $m22 * $f2}]
        set dp [expr {$dt * ($p11 * $r1 + $p12 * $r2)}]
        set dq [expr {$dt * ($p21 * $r1 + $p22 * $r2)}]

        # Covariance step: Phi S Phi^T plus the noise through Phi M^-1
        set n1 [expr {($noise_p + $noise_s) / 2.0}]
        set n2 [expr {$noise2 / 2.0}]
        set k11 [expr {$p11 * $m11 + $p12 * $m21}]
        set k12 [expr {$p11 * $m12 + $p12 * $m22}]
        set k21 [expr {$p21 * $m11 + $p22 * $m21}]
        set k22 [expr {$p21 * $m12 + $p22 * $m22}]
        set s11 [expr {$p11 * ($p11 * $v11 + $p12 * $v12) + $p12 * ($p11 * $v12 + $p12 * $v22) + $dt * ($k11 * $k11 * $n1 + $k12 * $k12 * $n2)}]
        set s12 [expr {$p11 * ($p21 * $v11 + $p22 * $v12) + $p12 * ($p21 * $v12 + $p22 * $v22) + $dt * ($k11 * $k21 * $n1 + $k12 * $k22 * $n2)}]
        set s22 [expr {$p21 * ($p21 * $v11 + $p22 * $v12) + $p22 * ($p21 * $v12 + $p22 * $v22) + $dt * ($k21 * $k21 * $n1 + $k22 * $k22 * $n2)}]

        if {$q > $trip} { set armed 1 }
        if {!$armed && $t >= 0} {
            return [list 0.0 $p_ramp $q_ramp 0.0 0.0]
        }
        set next_q [expr {$q + $dq}]
        if {$armed && $next_q <= $trip} {
            set share [expr {($q - $trip) / ($q - $next_q)}]
            set variance [expr {$v11 + $share * ($s11 - $v11)}]
            return [list [expr {$t + $share * $dt}] $p_ramp $q_ramp [expr {sqrt($variance)}] [expr {$dp / $dt}]]
        }
        lassign [list $s11 $s12 $s22] v11 v12 v22
        set t [expr {$t + $dt}]
        set p [expr {min($vdd, max(0.0, $p + $dp))}]
        set q [expr {min($vdd, max(0.0, $next_q))}]
        if {$t <= 1e-15} {
            set p_ramp $p
            set q_ramp $q
        }
    }
    heimap::fail "the comparator output does not switch within $step_limit steps at $corner"
}

proc heimap::comparator::ramp_from {start slope t} {
    expr {$t <= 0 ? $start : $start - $slope * $t}
}

# FIGURES AT ONE CORNER

proc heimap::comparator::input_capacitance {corner sizes v_az} {
    variable pr_wiring
    set vdd [heimap::corners::get $corner vdd]
    set l [dict get $sizes input_p l]
    set vsg [expr {$vdd - $v_az}]
    expr {[dict get $sizes input_p w] * ([pmos $corner cgg_w $vsg $vsg $l] + [pmos $corner cgsol_w $vsg $vsg $l] + [pmos $corner cgdol_w $vsg $vsg $l]) +
          [dict get $sizes s0_n w] * [nmos $corner cjd_w 0 $v_az [dict get $sizes s0_n l]] +
          [dict get $sizes s0_p w] * [pmos $corner cjd_w 0 [expr {$vdd - $v_az}] [dict get $sizes s0_p l]] + $pr_wiring}
}

# Operating point of one corner: the grid of P1, the switching levels, the
# auto-zero level, the static trip point and the ramp at PR
proc heimap::comparator::operating {spec sizes ramp_sizes sampler_sizes corner} {
    variable switch_length
    set vdd [heimap::corners::get $corner vdd]
    set vbias [heimap::ramp::bias_voltage $corner $spec $ramp_sizes]
    set lb [dict get $sizes sink_n l]
    set grid [node_grid $corner $sizes $vbias]
    set trip [inverter_trip $corner $vdd [dict get $sizes out_n w] [dict get $sizes out_p w]]
    set state [dict create corner $corner vdd $vdd input_w [dict get $sizes input_p w] out_trip $trip \
        restore_n [dict get $sizes restore_n w] restore_p [dict get $sizes restore_p w] \
        restore_n_l [dict get $sizes restore_n l] restore_p_l [dict get $sizes restore_p l] vbias $vbias grid $grid \
        sink_l [dict get $sizes sink_n l]]
    set cross [crossing_level $state $grid]
    dict set state cross $cross

    # The restoring inverter's output node. The output inverter sits at its
    # switching point there, so its gate-drain overlap counts with its gain.
    set vsg [expr {$vdd - $trip}]
    set wn3 [dict get $sizes out_n w]
    set wp3 [dict get $sizes out_p w]
    lassign [inverter_point $corner $vdd $wn3 $wp3 $switch_length $switch_length $trip $trip] - - gm3 go3
    set gain3 [expr {$gm3 / $go3}]
    variable q_wiring
    dict set state c_q [expr {$q_wiring + [dict get $sizes restore_n w] * [nmos $corner cjd_w 0 $trip [dict get $sizes restore_n l]] +
        [dict get $sizes restore_p w] * [pmos $corner cjd_w 0 $vsg [dict get $sizes restore_p l]] +
        $wn3 * ([nmos $corner cgg_w $trip $trip $switch_length] + [nmos $corner cgsol_w $trip $trip $switch_length] + (1.0 + $gain3) * [nmos $corner cgdol_w $trip $trip $switch_length]) +
        $wp3 * ([pmos $corner cgg_w $vsg $vsg $switch_length] + [pmos $corner cgsol_w $vsg $vsg $switch_length] + (1.0 + $gain3) * [pmos $corner cgdol_w $vsg $vsg $switch_length])}]

    # P1 moves NBIAS through the sinks' gate-drain overlap, and the sinks
    # answer with their transconductance. Above the bias line's pole this is
    # a conductance on P1.
    set sinks [expr {[dict get $sizes sink_n w] + [dict get $sizes offset_n w]}]
    set rd [heimap::ramp::mirror_drain $corner $spec $ramp_sizes [expr {[dict get $spec ibias_ua] * 1e-6}]]
    set cap_l [dict get $sizes bias_cap_n l]
    set bias_line [expr {$sinks * ([nmos $corner cgg_w $vbias $cross $lb] + [nmos $corner cgsol_w $vbias $cross $lb]) +
        [dict get $sizes bias_cap_n w] * ([nmos $corner cgg_w $vbias 0 $cap_l] + [nmos $corner cgsol_w $vbias 0 $cap_l] + [nmos $corner cgdol_w $vbias 0 $cap_l]) +
        [dict get $ramp_sizes bias_n w] * ([nmos $corner cgg_w $vbias $vbias $lb] + [nmos $corner cgsol_w $vbias $vbias $lb]) +
        [dict get $ramp_sizes mirror_n w] * ([nmos $corner cgg_w $vbias $rd $lb] + [nmos $corner cgsol_w $vbias $rd $lb])}]
    set sink_gm [expr {$sinks * [nmos $corner id_w $vbias $cross $lb] * [nmos $corner gm_id $vbias $cross $lb]}]
    dict set state feedback [expr {$sink_gm * $sinks * [nmos $corner cgdol_w $vbias $cross $lb] / $bias_line}]

    # Auto-zero level with the offset sink off, and the static trip point
    set main [dict get $sizes sink_n w]
    dict set state v_az [heimap::solve [list apply {{state main vbias lb v} {
        expr {[heimap::comparator::input_current $state $v $v] - $main * [heimap::comparator::nmos [dict get $state corner] id_w $vbias $v $lb]}
    }} $state $main $vbias $lb] 0.05 [expr {$vdd - 0.05}] 0.0 "auto-zero level at $corner"]
    lassign [at $grid $cross] - sink_cross
    dict set state pr_cross [heimap::solve [list apply {{state cross pr} {
        heimap::comparator::input_current $state $pr $cross
    }} $state $cross] 0.0 [expr {$vdd - 0.02}] $sink_cross "trip point at $corner"]

    # Ramp at PR from the cell's capacitances
    set c_pr [input_capacitance $corner $sizes [dict get $state v_az]]
    set ramp [heimap::ramp::figures $spec $ramp_sizes $sampler_sizes $corner $c_pr]
    dict set state c_pr $c_pr
    dict set state ramp $ramp
    dict set state slope [expr {[dict get $ramp slope_pr_mv_ns] * 1e6}]
    return $state
}

# A zero sample: P1 falls from the auto-zero level once the offset sink comes
# on, and the ramp starts at SW_COMP. Returns {pulse q_at_ramp_start}.
proc heimap::comparator::restart {state} {
    variable phases
    set gap [expr {([dict get $phases compare] - [dict get $phases auto_zero]) * 1e-9}]
    set grid [dict get $state grid]
    set v_az [dict get $state v_az]
    lassign [trajectory $state $grid [list heimap::comparator::ramp_from $v_az [dict get $state slope]] $v_az [lindex [at $grid $v_az] 4] [expr {-$gap}]] \
        pulse - q_ramp
    list $pulse $q_ramp
}

# Decision noise on a ramp from well above the trip point, referred to PR
proc heimap::comparator::decision {state} {
    variable noise_start
    set grid [dict get $state grid]
    set cross [dict get $state cross]
    set slope [dict get $state slope]
    set start [expr {[dict get $state pr_cross] + $noise_start}]
    set p_rest [heimap::solve [list apply {{state grid start p} {
        expr {[heimap::comparator::input_current $state $start $p] - [lindex [heimap::comparator::at $grid $p] 1]}
    }} $state $grid $start] 0.0 $cross 0.0 "P1 at rest at [dict get $state corner]"]
    lassign [trajectory $state $grid [list heimap::comparator::ramp_from $start $slope] $p_rest [lindex [at $grid $p_rest] 4] 0.0] \
        - - - sigma_p1 slope_p1
    expr {$sigma_p1 / $slope_p1 * $slope}
}

# P1's small-signal figures at the crossing: {gain time_constant density
# capacitance conductance}
proc heimap::comparator::crossing_figures {state} {
    dict with state {}
    lassign [at $grid $cross] - - gds_n noise_n - capacitance
    set vsg [expr {$vdd - $pr_cross}]
    set vsd [expr {$vdd - $cross}]
    variable input_length
    set gm_p [expr {[input_current $state $pr_cross $cross] * [pmos $corner gm_id $vsg $vsd $input_length]}]
    set gds_p [expr {$input_w * [pmos $corner gds_w $vsg $vsd $input_length]}]
    set noise_p [expr {$input_w * [pmos $corner sid_w $vsg $vsd $input_length]}]
    set conductance [expr {$gds_p + $gds_n + $feedback}]
    list [expr {$gm_p / $conductance}] [expr {$capacitance / $conductance}] [expr {($noise_p + $noise_n) / ($gm_p * $gm_p)}] $capacitance $conductance
}

# Time constants of P1 spent on its linear range, from the sinks' saturation
# to the crossing, at the ramp's slope
proc heimap::comparator::linear_ratio {state} {
    lassign [crossing_figures $state] gain time_constant
    set cross [dict get $state cross]
    set floor [nmos [dict get $state corner] vdss [dict get $state vbias] $cross [dict get $state sink_l]]
    expr {($cross - $floor) / ($gain * [dict get $state slope]) / $time_constant}
}

proc heimap::comparator::figures {spec sizes ramp_sizes sampler_sizes window_ns corner} {
    variable noise_start
    variable phases
    set state [operating $spec $sizes $ramp_sizes $sampler_sizes $corner]
    dict with state {}
    lassign [restart $state] pulse q_at_compare
    set noise [decision $state]

    # Stationary noise of P1 at the crossing, for comparison
    lassign [crossing_figures $state] gain time_constant density capacitance conductance
    set stationary [expr {sqrt($density * $conductance / (4.0 * $capacitance))}]

    # Mean supply current at mid-scale: I1 draws its sink current while P1
    # is high, from the crossing to the hold, and its auto-zero current
    # during auto-zero and hold, when the restoring inverter also conducts.
    set trip_current [input_current $state $v_az $v_az]
    set q_az [lindex [at $grid $v_az] 4]
    set wn2 [dict get $sizes restore_n w]
    set crowbar [expr {$wn2 * [nmos $corner id_w $v_az $q_az [dict get $sizes restore_n l]]}]
    set cycle [expr {1000.0 / [dict get $spec update_rate_mhz]}]
    set scale [expr {$cycle / 200.0}]
    set crossing_time [expr {[dict get $phases compare] * $scale + $pulse * 1e9 + 0.5 * [dict get $spec full_scale_ns]}]
    set high_time [expr {max(0.0, [dict get $phases hold] * $scale - $crossing_time)}]
    set auto_zero [expr {[dict get $phases auto_zero] * $scale}]
    set hold [expr {([dict get $phases hold_end] - [dict get $phases hold]) * $scale}]
    lassign [at $grid [expr {$vdd - 0.05}]] - sink_high
    set supply [expr {($sink_high * $high_time + $trip_current * ($auto_zero + $hold) + $crowbar * $auto_zero) / $cycle}]

    dict create v_az $v_az pr_cross $pr_cross cross_p1 $cross out_trip $out_trip \
        offset_mv [expr {($v_az - $pr_cross) * 1e3}] trip_ua [expr {$trip_current * 1e6}] \
        pedestal_ns [expr {$pulse * 1e9}] q_at_compare $q_at_compare window_ns $window_ns \
        noise_start_mv [expr {$noise_start * 1e3}] \
        noise_uv [expr {$noise * 1e6}] stationary_uv [expr {$stationary * 1e6}] \
        density_nv [expr {sqrt($density) * 1e9}] gain $gain c_p1_ff [expr {$capacitance * 1e15}] \
        feedback_us [expr {$feedback * 1e6}] \
        time_constant_ns [expr {$time_constant * 1e9}] quasi_static [linear_ratio $state] \
        c_pr_ff [expr {$c_pr * 1e15}] comparator_supply_ua [expr {$supply * 1e6}] \
        {*}$ramp
}

# SIZING

proc heimap::comparator::devices {spec ramp_sizes offset load} {
    variable restore
    variable input_width
    variable input_length
    variable switch_length
    variable load_length
    variable current_ratio
    variable small
    variable output
    variable bias_cap
    set lb [dict get $ramp_sizes bias_n l]
    set total [expr {$current_ratio * [dict get $ramp_sizes bias_n w]}]
    set sizes [dict create \
        input_p [heimap::device sg13_lv_pmos $input_width $input_length] \
        sink_n [heimap::device sg13_lv_nmos [expr {$total - $offset}] $lb] \
        offset_n [heimap::device sg13_lv_nmos $offset $lb] \
        load_n [heimap::device sg13_lv_nmos $load $load_length] \
        bias_cap_n [heimap::device sg13_lv_nmos [dict get $bias_cap w] [dict get $bias_cap l] [dict get $bias_cap finger]] \
        restore_n [heimap::device sg13_lv_nmos [dict get $restore n] [dict get $restore ln]] \
        restore_p [heimap::device sg13_lv_pmos [dict get $restore p] [dict get $restore lp]] \
        out_n [heimap::device sg13_lv_nmos [dict get $output n] $switch_length] \
        out_p [heimap::device sg13_lv_pmos [dict get $output p] $switch_length] \
        rst_inverter_n [heimap::device sg13_lv_nmos [dict get $output n] $switch_length] \
        rst_inverter_p [heimap::device sg13_lv_pmos [dict get $output p] $switch_length]]
    foreach name {offset_switch_n s0_n hold_n} {
        dict set sizes $name [heimap::device sg13_lv_nmos [dict get $small n] $switch_length]
    }
    dict set sizes s0_p [heimap::device sg13_lv_pmos [dict get $small p] $switch_length]
    return $sizes
}

# The widest of the candidates that passes the test, or the narrowest where
# none does
proc heimap::comparator::widest {candidates test} {
    set best {}
    foreach candidate $candidates {
        if {[{*}$test $candidate] && ($best eq {} || $candidate > $best)} { set best $candidate }
    }
    if {$best eq {}} { return [tcl::mathfunc::min {*}$candidates] }
    return $best
}

# The load of P1 takes the largest width that keeps the decision
# quasi-static at every signed corner, and the offset sink then the least
# width that gives a zero sample its pulse at every corner.
proc heimap::comparator::size {spec ramp_sizes sampler_sizes windows} {
    variable load_widths
    variable offset_step
    variable current_ratio
    variable small
    set total [expr {$current_ratio * [dict get $ramp_sizes bias_n w]}]
    set offset [dict get $small n]

    set load [widest $load_widths [list apply {{spec ramp_sizes sampler_sizes offset load} {
        set sizes [heimap::comparator::devices $spec $ramp_sizes $offset $load]
        foreach corner [heimap::corners::signed] {
            set state [heimap::comparator::operating $spec $sizes $ramp_sizes $sampler_sizes $corner]
            if {[heimap::comparator::linear_ratio $state] < $heimap::comparator::quasi_static} { return 0 }
        }
        return 1
    }} $spec $ramp_sizes $sampler_sizes $offset]]

    for {} {$offset < $total / 2.0} {set offset [expr {$offset + $offset_step}]} {
        set sizes [devices $spec $ramp_sizes $offset $load]
        set short 0
        dict for {corner window} $windows {
            set state [operating $spec $sizes $ramp_sizes $sampler_sizes $corner]
            lassign [restart $state] pulse q_ramp
            if {[restart_fault [expr {$pulse * 1e9}] $window $q_ramp [dict get $state out_trip]] ne {}} {
                set short 1
                break
            }
        }
        if {!$short} break
    }
    devices $spec $ramp_sizes $offset $load
}

# INVARIANTS

# What breaks the restart rule for one corner, or nothing where it holds
proc heimap::comparator::restart_fault {pulse_ns window_ns q_at_compare out_trip} {
    variable restart_margin
    if {$q_at_compare <= $out_trip} {
        return "the comparator still reads a crossing when the ramp starts, so a zero sample gives no pulse"
    }
    if {$pulse_ns < $restart_margin * $window_ns} {
        return [format "a zero sample gives a %.2f ns pulse, under %.2f times the %.2f ns window" $pulse_ns $restart_margin $window_ns]
    }
    return {}
}

proc heimap::comparator::judge {all} {
    set lines {}
    dict for {corner figures} $all {
        set fault [restart_fault [dict get $figures pedestal_ns] [dict get $figures window_ns] \
            [dict get $figures q_at_compare] [dict get $figures out_trip]]
        if {$fault ne {}} { lappend lines "invariant restart violated at $corner: $fault" }
    }
    return $lines
}

# DEVICE LIST

heimap::netlist::define cscg_comparator {
    ports {PR SW_RST SW_INV OUT NBIAS VDD VSS}
    devices {
        "I1, PMOS input over the bias sink"  {input_p        {P1 PR VDD VDD}
                                              sink_n         {P1 NBIAS VSS VSS}}
        "offset sink, off during auto-zero"  {offset_n       {off NBIAS VSS VSS}
                                              offset_switch_n {P1 rst_b off VSS}}
        "S0 from PR to P1"                   {s0_n           {PR SW_RST P1 VSS}
                                              s0_p           {PR rst_b P1 VDD}}
        "load of P1"                         {load_n         {VSS P1 VSS VSS}}
        "bias line decoupling"               {bias_cap_n     {VSS NBIAS VSS VSS}}
        "SW_INV hold"                        {hold_n         {P1 SW_INV VSS VSS}}
        "restoring inverters"                {restore_n      {q P1 VSS VSS}
                                              restore_p      {q P1 VDD VDD}
                                              out_n          {OUT q VSS VSS}
                                              out_p          {OUT q VDD VDD}}
        "control inverter"                   {rst_inverter_n {rst_b SW_RST VSS VSS}
                                              rst_inverter_p {rst_b SW_RST VDD VDD}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_comparator {
    columns {
        bias_cap      {bias_cap_n}
        offset        {offset_n}
        input         {sink_n input_p}
        offset_switch {offset_switch_n}
        s0            {s0_n s0_p}
        rst_inverter  {rst_inverter_n rst_inverter_p}
        load          {load_n}
        hold          {hold_n}
        restore       {restore_n restore_p}
        out           {out_n out_p}
    }
}

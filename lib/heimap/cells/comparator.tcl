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
    # and 2.6 fF on q. PR's wiring runs to C1 in the whole cell and is read
    # from its table.
    variable p1_wiring     13.5e-15
    variable q_wiring      2.6e-15
    # A zero sample must give a pulse this many times the sampling window.
    variable restart_margin 1.25
    # The noise trajectory starts this far above the trip point, where P1 is
    # held at its low rail, as in the noise bench.
    variable noise_start   0.06
    variable grid_step     0.01
    # Supply current: the steps of the sinks' gate charge along VG, of P1's
    # settling at a fixed PR and on the ramp's last stretch, and of the ramp
    # profile at PR. P1 is given 20 ns to return to rest after the sample,
    # and the ramp is taken as quasi-static down to 30 mV above the trip
    # point.
    variable charge_steps    24
    variable relax_step      0.2e-9
    variable approach_step   0.05e-9
    variable profile_step    0.002
    variable settle_time     20e-9
    variable approach_margin 0.03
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
    set pr_wiring [heimap::wiring::on cscg pr]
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
    set edges $heimap::spec::edges
    set gap [expr {([dict get $edges compare] - [dict get $edges auto_zero_end]) * 1e-9}]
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
    set state [operating $spec $sizes $ramp_sizes $sampler_sizes $corner]
    dict with state {}
    lassign [restart $state] pulse q_at_compare
    set noise [decision $state]

    # Stationary noise of P1 at the crossing, for comparison
    lassign [crossing_figures $state] gain time_constant density capacitance conductance
    set stationary [expr {sqrt($density * $conductance / (4.0 * $capacitance))}]

    set trip_current [input_current $state $v_az $v_az]

    dict create v_az $v_az pr_cross $pr_cross cross_p1 $cross out_trip $out_trip \
        offset_mv [expr {($v_az - $pr_cross) * 1e3}] trip_ua [expr {$trip_current * 1e6}] \
        restart_pulse_ns [expr {$pulse * 1e9}] q_at_compare $q_at_compare window_ns $window_ns \
        noise_start_mv [expr {$noise_start * 1e3}] \
        noise_uv [expr {$noise * 1e6}] stationary_uv [expr {$stationary * 1e6}] \
        density_nv [expr {sqrt($density) * 1e9}] gain $gain c_p1_ff [expr {$capacitance * 1e15}] \
        feedback_us [expr {$feedback * 1e6}] \
        time_constant_ns [expr {$time_constant * 1e9}] quasi_static [linear_ratio $state] \
        c_pr_ff [expr {$c_pr * 1e15}] \
        {*}$ramp
}

# SUPPLY CURRENT

# Drain current of a sized device with its finger width counted. A PMOS
# takes its source-gate and source-drain voltages.
proc heimap::comparator::drawn {corner device vgs vds} {
    heimap::tables::current $corner [dict get $device model] [dict get $device w] [dict get $device l] [dict get $device nf] $vgs $vds
}

# An inverter of two sized devices at input vin: its output, where the two
# currents meet, and the current that it draws from VDD there
proc heimap::comparator::stage {corner vdd n p vin} {
    set low 0.0
    set high $vdd
    while {$high - $low > 1e-5} {
        set vout [expr {($low + $high) / 2.0}]
        if {[drawn $corner $n $vin $vout] > [drawn $corner $p [expr {$vdd - $vin}] [expr {$vdd - $vout}]]} {
            set high $vout
        } else {
            set low $vout
        }
    }
    set vout [expr {($low + $high) / 2.0}]
    list $vout [drawn $corner $p [expr {$vdd - $vin}] [expr {$vdd - $vout}]]
}

# Gate charge of a sized NMOS at VG and VD over that at VD = 0, from the
# tables' gate capacitance along VG at both drain voltages and the overlap
proc heimap::comparator::gate_charge {corner device vg vd} {
    variable charge_steps
    set l [dict get $device l]
    set step [expr {$vg / double($charge_steps)}]
    set total 0.0
    for {set index 0} {$index <= $charge_steps} {incr index} {
        set v [expr {$index * $step}]
        set weight [expr {$index == 0 || $index == $charge_steps ? 0.5 : 1.0}]
        set total [expr {$total + $weight * $step * ([nmos $corner cgg_w $v $vd $l] - [nmos $corner cgg_w $v 0 $l])}]
    }
    expr {[dict get $device w] * ($total - [nmos $corner cgdol_w $vg $vd $l] * $vd)}
}

# The comparator at one corner for its supply current: the bias line, and
# on a grid of P1 the sinks' currents, the restoring inverter's output, the
# current of both restoring inverters and P1's capacitance
proc heimap::comparator::supply_model {sizes bias corner} {
    variable grid_step
    set vdd [heimap::corners::get $corner vdd]
    set nb [dict get $bias nbias]
    set cap_grid [node_grid $corner $sizes [dict get $bias grid_bias]]
    set grid {}
    for {set p 0.0} {$p <= $vdd - 0.05 + 1e-9} {set p [expr {$p + $grid_step}]} {
        lassign [stage $corner $vdd [dict get $sizes restore_n] [dict get $sizes restore_p] $p] q restoring
        lassign [stage $corner $vdd [dict get $sizes out_n] [dict get $sizes out_p] $q] - output
        lappend grid [list $p [drawn $corner [dict get $sizes sink_n] $nb $p] [drawn $corner [dict get $sizes offset_n] $nb $p] \
            $q [expr {$restoring + $output}] [lindex [at $cap_grid $p] 5]]
    }
    set model [dict create corner $corner vdd $vdd nbias $nb sizes $sizes grid $grid \
        sink_gm_id [nmos $corner gm_id $nb 0.5 [dict get $sizes sink_n l]]]

    # P1 where the output inverter switches
    set trip [heimap::solve [list apply {{corner vdd sizes v} {
        expr {[lindex [heimap::comparator::stage $corner $vdd [dict get $sizes out_n] [dict get $sizes out_p] $v] 0] - $v}
    }} $corner $vdd $sizes] 0.05 [expr {$vdd - 0.05}] 0.0 "output inverter switching point at $corner"]
    set cross {}
    set previous {}
    foreach row $grid {
        if {$previous ne {} && [lindex $previous 3] >= $trip && [lindex $row 3] < $trip} {
            lassign $previous p0 - - q0
            lassign $row p1 - - q1
            set cross [expr {$p0 + ($trip - $q0) / ($q1 - $q0) * ($p1 - $p0)}]
            break
        }
        set previous $row
    }
    if {$cross eq {}} { heimap::fail "the restoring inverter never passes the output inverter's switching point at $corner" }
    dict set model cross $cross

    # The bias line: its conductance and its capacitance outside the sinks,
    # the bias copy's and the decoupling capacitor's
    set cap [dict get $sizes bias_cap_n]
    set fixed [expr {[dict get $bias line_capacitance] +
        [dict get $cap w] * ([nmos $corner cgg_w $nb 0 [dict get $cap l]] + [nmos $corner cgdol_w $nb 0 [dict get $cap l]] + [nmos $corner cgsol_w $nb 0 [dict get $cap l]])}]
    dict set model line_fixed $fixed
    dict set model line_conductance [dict get $bias line_conductance]
    return $model
}

# A grid row of the supply model interpolated at p
proc heimap::comparator::supply_row {model p} {
    at [dict get $model grid] [expr {max(0.0, min([dict get $model vdd] - 0.05, $p))}]
}

# Current of the input PMOS at PR and P1. A sample over full scale can
# step PR past VDD, where I1 is off.
proc heimap::comparator::input_drawn {model pr p1} {
    set vdd [dict get $model vdd]
    drawn [dict get $model corner] [dict get $model sizes input_p] [expr {max(0.0, $vdd - $pr)}] [expr {max(0.0, $vdd - $p1)}]
}

# Current that P1 carries away: both sinks, the offset sink scaled by on
# (0 during auto-zero), the bias line's excursion e through the sinks'
# transconductance, and the hold device while SW_INV is high
proc heimap::comparator::sink_drawn {model p1 {on 1} {e 0.0} {hold 0}} {
    lassign [supply_row $model $p1] - main offset
    set sinks [expr {($main + $on * $offset) * exp([dict get $model sink_gm_id] * $e)}]
    if {$hold} {
        set sinks [expr {$sinks + [drawn [dict get $model corner] [dict get $model sizes hold_n] [dict get $model vdd] $p1]}]
    }
    return $sinks
}

# P1 where I1 balances the sinks, and the hold device while SW_INV is
# high, at a level of PR
proc heimap::comparator::balance {model pr {hold 0}} {
    set vdd [dict get $model vdd]
    heimap::solve [list apply {{model pr hold p} {
        expr {[heimap::comparator::input_drawn $model $pr $p] - [heimap::comparator::sink_drawn $model $p 1 0.0 $hold]}
    }} $model $pr $hold] 0.0 [expr {$vdd - 0.05}] 0.0 "P1 at PR [format %.3f $pr] V at [dict get $model corner]"
}

# Current from VDD with PR and P1 given
proc heimap::comparator::drawn_total {model pr p1} {
    expr {[input_drawn $model $pr $p1] + [lindex [supply_row $model $p1] 4]}
}

# Auto-zero level, where I1 closed on itself balances the main sink
proc heimap::comparator::zero_level {model e} {
    set vdd [dict get $model vdd]
    heimap::solve [list apply {{model e v} {
        expr {[heimap::comparator::input_drawn $model $v $v] - [heimap::comparator::sink_drawn $model $v 0 $e]}
    }} $model $e] 0.05 [expr {$vdd - 0.05}] 0.0 "auto-zero level at [dict get $model corner]"
}

# The sinks' gate charge with P1 at p, the offset sink's drain at P1 or at
# VSS while it is off, and the bias line's capacitance there
proc heimap::comparator::line_charge {model p on} {
    set corner [dict get $model corner]
    set nb [dict get $model nbias]
    set sizes [dict get $model sizes]
    expr {[gate_charge $corner [dict get $sizes sink_n] $nb $p] + [gate_charge $corner [dict get $sizes offset_n] $nb [expr {$on ? $p : 0.0}]]}
}

proc heimap::comparator::line_capacitance {model p on} {
    set corner [dict get $model corner]
    set nb [dict get $model nbias]
    set total [dict get $model line_fixed]
    foreach name {sink_n offset_n} vd [list $p [expr {$on ? $p : 0.0}]] {
        set device [dict get $model sizes $name]
        set l [dict get $device l]
        set total [expr {$total + [dict get $device w] * ([nmos $corner cgg_w $nb $vd $l] + [nmos $corner cgsol_w $nb $vd $l] + [nmos $corner cgdol_w $nb $vd $l])}]
    }
    return $total
}

# Charge that VDD puts on P1 as it rises from one level to another
proc heimap::comparator::rise_charge {model from to} {
    set total 0.0
    set steps 20
    set step [expr {($to - $from) / double($steps)}]
    if {$step <= 0} { return 0.0 }
    for {set index 0} {$index < $steps} {incr index} {
        set p [expr {$from + ($index + 0.5) * $step}]
        set total [expr {$total + [lindex [supply_row $model $p] 5] * $step}]
    }
    return $total
}

# One implicit Euler step of P1 on its own capacitance, which stays stable
# where P1's time constant is far shorter than the step
proc heimap::comparator::settle_step {model pr p h} {
    set c [lindex [supply_row $model $p] 5]
    set delta 1e-3
    set f [expr {([input_drawn $model $pr $p] - [sink_drawn $model $p]) / $c}]
    set g [expr {(([input_drawn $model $pr [expr {$p + $delta}]] - [sink_drawn $model [expr {$p + $delta}]]) / $c - $f) / $delta}]
    expr {min([dict get $model vdd] - 0.05, max(0.0, $p + $h * $f / (1.0 - $h * min(0.0, $g))))}
}

# P1 left to settle at a fixed PR for a while: the level it reaches and the
# charge drawn from VDD on the way
proc heimap::comparator::relax {model pr p duration} {
    variable relax_step
    set steps [expr {max(1, int(ceil($duration / $relax_step)))}]
    set h [expr {$duration / $steps}]
    set charge 0.0
    for {set index 0} {$index < $steps} {incr index} {
        set next [settle_step $model $pr $p $h]
        set charge [expr {$charge + $h * [drawn_total $model $pr [expr {($p + $next) / 2.0}]]}]
        set p $next
    }
    list $p $charge
}

# P1 on a falling PR from a level until it reaches its crossing: the time
# it takes, the charge drawn from VDD and PR at the crossing. Far above the
# trip point P1 follows PR, but close to it P1's gain is high and its time
# constant long, so the crossing comes late.
proc heimap::comparator::approach {model pr p slope} {
    variable approach_step
    set cross [dict get $model cross]
    set h $approach_step
    set time 0.0
    set charge 0.0
    for {set index 0} {$index < 20000} {incr index} {
        set next [settle_step $model $pr $p $h]
        set share [expr {$next >= $cross && $next > $p ? ($cross - $p) / ($next - $p) : 1.0}]
        set charge [expr {$charge + $share * $h * [drawn_total $model [expr {$pr - $slope * $share * $h / 2.0}] [expr {$p + $share * ($next - $p) / 2.0}]]}]
        set time [expr {$time + $share * $h}]
        set pr [expr {$pr - $slope * $share * $h}]
        if {$next >= $cross} { return [list $time $charge $pr] }
        set p $next
    }
    heimap::fail "P1 does not reach its crossing on the ramp at [dict get $model corner]"
}

# The steady states of the cycle. The sinks' gate charge follows P1, so
# the hold pulls the bias line down and auto-zero kicks it up again, and the
# line, slow on its diode, still stands above its level when auto-zero ends.
# PR keeps the level that auto-zero left on C1 for the rest of the cycle.
proc heimap::comparator::steady_states {model phases} {
    set hold_time [expr {[dict get $phases hold_end] - [dict get $phases hold]}]
    set zero_time [dict get $phases auto_zero_end]
    set g [dict get $model line_conductance]
    set level [zero_level $model 0.0]
    for {set pass 0} {$pass < 3} {incr pass} {
        set rest [balance $model $level]
        set held [balance $model $level 1]
        set c_hold [line_capacitance $model $held 1]
        set c_zero [line_capacitance $model $level 0]
        set kick_hold [expr {-([line_charge $model $held 1] - [line_charge $model $rest 1]) / $c_hold}]
        set start [expr {$kick_hold * exp(-$hold_time * $g / $c_hold) - ([line_charge $model $level 0] - [line_charge $model $held 1]) / $c_zero}]
        set tau [expr {$c_zero / $g}]
        set level [zero_level $model [expr {$start * exp(-$zero_time / $tau)}]]
    }

    # Auto-zero current by Simpson's rule over the line's decay
    set zero 0.0
    foreach share {0 0.25 0.5 0.75 1} weight {1 4 2 4 1} {
        set v [zero_level $model [expr {$start * exp(-$share * $zero_time / $tau)}]]
        set zero [expr {$zero + $weight / 12.0 * [drawn_total $model $v $v]}]
    }
    dict create level $level rest $rest held $held line_start_mv [expr {$start * 1e3}] \
        line_end_mv [expr {$start * exp(-$zero_time / $tau) * 1e3}] line_tau_ns [expr {$tau * 1e9}] hold_kick_mv [expr {$kick_hold * 1e3}] \
        auto_zero $zero rest_current [drawn_total $model $level $rest] hold_current [drawn_total $model $level $held]
}

# Quasi-static current along the ramp from the static trip point up to top
# or VDD: rows of {PR current P1}, and the trip point, where P1 reaches its
# crossing
proc heimap::comparator::ramp_profile {model states top} {
    variable profile_step
    set cross [dict get $model cross]
    set top [expr {min($top, [dict get $model vdd])}]
    set trip [heimap::solve [list apply {{model cross pr} {
        expr {[heimap::comparator::input_drawn $model $pr $cross] - [heimap::comparator::sink_drawn $model $cross]}
    }} $model $cross] 0.0 [expr {[dict get $model vdd] - 0.05}] 0.0 "trip point at [dict get $model corner]"]
    set rows {}
    for {set pr $trip} {$pr <= $top + $profile_step} {set pr [expr {$pr + $profile_step}]} {
        set p [expr {$pr == $trip ? $cross : [balance $model $pr]}]
        lappend rows [list $pr [drawn_total $model $pr $p] $p]
    }
    list $trip $rows
}

# P1 at a level of PR on the ramp profile
proc heimap::comparator::profile_level {rows pr} {
    lindex [profile_charge $rows $pr $pr] 1
}

# Integral of the current over PR between two levels of the profile, and P1
# at the lower one
proc heimap::comparator::profile_charge {rows low high} {
    set total 0.0
    set p_low {}
    foreach a [lrange $rows 0 end-1] b [lrange $rows 1 end] {
        lassign $a x0 i0 p0
        lassign $b x1 i1 p1
        if {$p_low eq {} && $low <= $x1} {
            set share [expr {max(0.0, ($low - $x0) / ($x1 - $x0))}]
            set p_low [expr {$p0 + $share * ($p1 - $p0)}]
        }
        set left [expr {max($low, $x0)}]
        set right [expr {min($high, $x1)}]
        if {$right > $left} {
            set slope [expr {($i1 - $i0) / ($x1 - $x0)}]
            set total [expr {$total + ($i0 + $slope * (($left + $right) / 2.0 - $x0)) * ($right - $left)}]
        }
    }
    if {$p_low eq {} || $high > [lindex $rows end 0] + 1e-9} {
        heimap::fail "PR from [format %.3f $low] to [format %.3f $high] V leaves the ramp profile"
    }
    list $total $p_low
}

# Charges of one cycle with a pulse of the given width: from the end of
# auto-zero to the ramp's start, the ramp to its end at the crossing or at
# the end of the ramp window, and the decision beyond the rest current. In
# the sample window S1's drop under the sample current lowers PR by drop,
# and then P1 returns to rest. The ramp is quasi-static down to a margin
# above the trip point and follows P1's own settling from there to the
# crossing.
proc heimap::comparator::cycle_charges {model states profile approach phases figures pulse drop} {
    variable settle_time
    variable approach_margin
    lassign $profile trip rows
    lassign $approach late_time late_charge crossing
    set level [dict get $states level]
    set cross [dict get $model cross]
    set slope [expr {[dict get $figures slope_pr_mv_ns] * 1e6}]
    set window [expr {[dict get $phases window_end] - [dict get $phases compare]}]
    set cut [expr {$pulse > $window}]
    set ramp_time [expr {min($pulse, $window)}]
    set top [expr {$crossing + $slope * $pulse}]

    # Start: the offset sink on, then the step at SW_STT
    lassign [relax $model $level $level [expr {[dict get $phases start] - [dict get $phases auto_zero_end]}]] p first
    lassign [relax $model $top $p [expr {[dict get $phases compare] - [dict get $phases start]}]] p second

    # Ramp, with I1 off while PR stands above the profile's top at VDD
    set margin [expr {$trip + $approach_margin}]
    set high [expr {min($top, [lindex $rows end 0])}]
    if {$cut} {
        lassign [profile_charge $rows [expr {min($high, $top - $slope * $window)}] $high] area p_end
        set ramp [expr {$area / $slope + [rise_charge $model [profile_level $rows $high] $p_end]}]
        set p $p_end
    } elseif {$top > $margin} {
        lassign [profile_charge $rows $margin $high] area p_margin
        set ramp [expr {$area / $slope + [rise_charge $model [profile_level $rows $high] $p_margin] + $late_charge}]
        set p $cross
    } else {
        set ramp [lindex [approach $model $top $p $slope] 1]
        set p $cross
    }

    # Decision, with the settling cut short by the hold
    set end [expr {[dict get $phases compare] + $ramp_time}]
    set window_time [expr {[dict get $figures dt_ns] * 1e-9}]
    set settle [expr {max(0.0, min($settle_time, [dict get $phases hold] - $end - $window_time))}]
    lassign [relax $model [expr {$level - $drop}] $p $window_time] p sample
    set recovery 0.0
    if {$settle > 0} { lassign [relax $model $level $p $settle] p recovery }
    set event [expr {$sample + $recovery - [dict get $states rest_current] * ($window_time + $settle)}]
    dict create pulse $pulse start_charge [expr {$first + $second}] ramp_charge $ramp event_charge $event
}

# The ramp's last stretch, from the margin above the trip point, where P1
# still follows PR, to the crossing
proc heimap::comparator::late_approach {model profile slope} {
    variable approach_margin
    lassign $profile trip rows
    set start [expr {$trip + $approach_margin}]
    approach $model $start [profile_level $rows $start] $slope
}

# Mean current over the cycles from the steady currents of auto-zero, rest
# and hold and each cycle's charges. The ramp ends at the crossing or at
# the end of the ramp window, whichever comes first, and the rest lasts
# from there to the hold. The decision's charge counts beyond the rest
# current, and the hold's current holds until the cycle ends.
proc heimap::comparator::weigh {phases steady cycles} {
    foreach key {auto_zero rest hold} {
        if {![dict exists $steady $key] || ![heimap::is_number [dict get $steady $key]]} {
            heimap::fail "the comparator's $key current is missing or not a number"
        }
    }
    if {![llength $cycles]} { heimap::fail "no cycle to weigh the comparator's current over" }
    set parts [dict create auto_zero 0.0 start 0.0 ramp 0.0 rest 0.0 hold 0.0]
    foreach cycle $cycles {
        foreach key {pulse start_charge ramp_charge event_charge} {
            if {![dict exists $cycle $key] || ![heimap::is_number [dict get $cycle $key]]} {
                heimap::fail "a cycle of the comparator's current has no number $key"
            }
        }
        set end [expr {[dict get $phases compare] + min([dict get $cycle pulse], [dict get $phases window_end] - [dict get $phases compare])}]
        dict set parts auto_zero [expr {[dict get $parts auto_zero] + [dict get $steady auto_zero] * [dict get $phases auto_zero_end]}]
        dict set parts start [expr {[dict get $parts start] + [dict get $cycle start_charge]}]
        dict set parts ramp [expr {[dict get $parts ramp] + [dict get $cycle ramp_charge]}]
        dict set parts rest [expr {[dict get $parts rest] + [dict get $steady rest] * max(0.0, [dict get $phases hold] - $end) + [dict get $cycle event_charge]}]
        dict set parts hold [expr {[dict get $parts hold] + [dict get $steady hold] * ([dict get $phases cycle] - [dict get $phases hold])}]
    }
    set span [expr {[llength $cycles] * [dict get $phases cycle]}]
    set parts [dict map {name charge} $parts { expr {$charge / $span} }]
    set total 0.0
    dict for {name value} $parts { set total [expr {$total + $value}] }
    dict set parts total $total
    return $parts
}

# Charge per cycle of the nodes that swing once each way: the restoring
# inverter's output, OUT with the gates that it drives, and the SW_RST
# inverter's output
proc heimap::comparator::node_charge {model load} {
    set corner [dict get $model corner]
    set vdd [dict get $model vdd]
    set sizes [dict get $model sizes]
    set total $load
    foreach {gates drains} {
        {out_n out_p} {restore_n restore_p}
        {} {out_n out_p}
        {offset_switch_n s0_p} {rst_inverter_n rst_inverter_p}
    } {
        foreach name $gates {
            set d [dict get $sizes $name]
            set total [expr {$total + [dict get $d w] * [heimap::supply::capacitance $corner [dict get $d model] cgg_w $vdd [dict get $d l]]}]
        }
        foreach name $drains {
            set d [dict get $sizes $name]
            set total [expr {$total + [dict get $d w] * [heimap::supply::capacitance $corner [dict get $d model] cjd_w $vdd [dict get $d l]]}]
        }
    }
    expr {$total * $vdd}
}

# The comparator's mean current over a run of cycles: pulses is a list of
# {width drop}, with the drop of PM under VREF during the sample window, bias
# the bias line from the bias copy, and load the gate capacitance on OUT
proc heimap::comparator::supply_current {spec sizes bias corner figures pulses load} {
    set phases [heimap::spec::phases $spec]
    set model [supply_model $sizes $bias $corner]
    set states [steady_states $model $phases]
    set level [dict get $states level]

    # PR follows PM through C1
    set c1 [expr {[dict get $figures c1_ff] * 1e-15}]
    set c_pr [expr {[dict get $figures c_pr_ff] * 1e-15}]
    set coupling [expr {$c1 / ($c1 + $c_pr)}]

    set slope [expr {[dict get $figures slope_pr_mv_ns] * 1e6}]
    set widest 0.0
    foreach pair $pulses { set widest [expr {max($widest, [lindex $pair 0])}] }
    set profile [ramp_profile $model $states [expr {$level + $slope * $widest + 0.01}]]
    set approach [late_approach $model $profile $slope]
    set profile [ramp_profile $model $states [expr {[lindex $approach 2] + $slope * $widest + 0.01}]]
    set cycles {}
    foreach pair $pulses {
        lassign $pair pulse drop
        lappend cycles [cycle_charges $model $states $profile $approach $phases $figures $pulse [expr {$coupling * $drop}]]
    }
    set steady [dict create auto_zero [dict get $states auto_zero] rest [dict get $states rest_current] hold [dict get $states hold_current]]
    set parts [weigh $phases $steady $cycles]

    # P1 rises from its hold level back to auto-zero once a cycle, and the
    # restoring stages' nodes swing once each way.
    set rise [expr {[rise_charge $model [dict get $states held] $level] / [dict get $phases cycle]}]
    set nodes [expr {[node_charge $model $load] / [dict get $phases cycle]}]
    dict set parts hold [expr {[dict get $parts hold] + $rise}]
    dict set parts nodes $nodes
    dict set parts total [expr {[dict get $parts total] + $rise + $nodes}]
    set found [dict create]
    dict for {name value} $parts { dict set found comparator_${name}_ua [expr {$value * 1e6}] }
    dict create {*}$found comparator_supply_ua [dict get $found comparator_total_ua] \
        comparator_zero_level_v $level comparator_line_mv [dict get $states line_end_mv] \
        comparator_zero_current_ua [expr {[dict get $states auto_zero] * 1e6}] \
        comparator_rest_current_ua [expr {[dict get $states rest_current] * 1e6}] \
        comparator_hold_current_ua [expr {[dict get $states hold_current] * 1e6}]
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
        set fault [restart_fault [dict get $figures restart_pulse_ns] [dict get $figures window_ns] \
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

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval comparator_noise {
    variable cell      cscg_comparator
    variable cycles    1000
    # Two leading cycles are dropped, because the first ramp starts from the
    # operating point and not from the end of a previous cycle.
    variable lead      2
    # PR rests at the top of its ramp long enough for P1 to settle on its low
    # rail, so that each decision starts afresh.
    variable rest      15e-9
    # The ramp goes on past the trip point by half its lead, because P1
    # crosses some time constants after PR does.
    variable below     0.5
    # The noise source steps every 0.5 ns, so that its density stays flat well
    # past P1's pole, near 20 MHz.
    variable noise_step 0.5e-9
    variable low_band  10e6
    variable high_band 1e9
}

# DECKS

# The bias line is loaded as in the whole cell, by the ramp's diode and
# mirror, and the diode takes IBIAS from VDD.
proc comparator_noise::fixture {spec bias pr} {
    variable cell
    lassign $bias diode mirror
    list "xdut pr 0 0 out nbias vdd 0 $cell" \
        "vdd vdd 0 {vdd}" \
        "ibias vdd nbias [dict get $spec ibias_ua]u" \
        "xbias nbias nbias 0 0 sg13_lv_nmos w=[dict get $diode w]u l=[dict get $diode l]u ng=[dict get $diode nf]" \
        "xmirror rd nbias 0 0 sg13_lv_nmos w=[dict get $mirror w]u l=[dict get $mirror l]u ng=[dict get $mirror nf]" \
        "vrd rd 0 [dict get $spec vref]" \
        $pr $bench::sparse_card
}

# The trip point, where OUT passes half the supply as PR falls, and the
# input-referred noise of P1 there
proc comparator_noise::noise_lines {spec bias vdd} {
    variable low_band
    variable high_band
    set lines [fixture $spec $bias "vpr pr 0 dc 0.6 ac 1"]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" \
        [format "dc vpr 0.2 %.4f 0.0002" [expr {$vdd - 0.1}]] \
        [format "meas dc trip find v(pr) when v(out)=%.6g fall=1" [expr {$vdd / 2.0}]] \
        "let trip_v = trip" "print trip_v" \
        "alter vpr dc = trip_v" \
        "op" "print v(xdut.p1)" \
        "noise v(xdut.p1) vpr dec 20 1e3 1e11" \
        "setplot noise1" "wrdata density.txt inoise_spectrum" .endc
}

# PR ramps at the predicted slope from above the trip point to below it, once
# per cycle, with the noise source in series. Each cycle's first rise of OUT
# is measured in the cycle's own window and printed as its offset from the
# cycle's start, because echo keeps six digits, which on the absolute time
# would round to 100 ps late in the run. Returns {lines period ramp}.
proc comparator_noise::transient_lines {spec bias vdd trip start slope amplitude} {
    variable cycles
    variable lead
    variable rest
    variable below
    variable noise_step
    set ramp [expr {$start * (1.0 + $below) / $slope}]
    set period [expr {$ramp + 0.4e-9 + $rest}]
    set count [expr {$cycles + $lead}]
    set pulse [format "pulse(%.6g %.6g 1n %.6g 0.2n 0.2n %.6g)" [expr {$trip + $start}] [expr {$trip - $start * $below}] $ramp $period]
    set lines [fixture $spec $bias "vpr pr0 0 $pulse"]
    lappend lines [format "vnoise pr pr0 dc 0 trnoise(%.6g %.6g 0 0)" $amplitude $noise_step] ".save v(out)" \
        .control [format "tran %.6g %.6g 0 %.6g" $noise_step [expr {1e-9 + $count * $period}] $noise_step] \
        "let k = 0" "let count = $count" "let period = $period" \
        "while k < count" \
        "let begin = 1e-9 + k * period" "let end = begin + period" \
        [format "meas tran crossing when v(out)=%.6g rise=1 from=\$&begin to=\$&end" [expr {$vdd / 2.0}]] \
        "let offset = crossing - begin" \
        "echo cycle \$&k \$&offset" "let k = k + 1" "end" .endc
    list $lines $period $ramp
}

# FIGURES

# The white input-referred density in V/rtHz and the flicker corner in Hz. The input PMOS's flicker noise
# reaches well into the band of P1, so the power density is fitted as
# white + flicker / f over the band from its low end to the spectrum's least
# point, past which the restoring inverter's noise rises.
proc comparator_noise::white_density {path} {
    variable low_band
    variable high_band
    set rows [bench::read_columns $path {inoise_spectrum} frequency]
    set band {}
    foreach row $rows {
        lassign $row frequency density
        if {$frequency >= $low_band && $frequency <= $high_band} { lappend band [list $frequency $density] }
    }
    if {[llength $band] < 5} {
        heimap::fail "[heimap::relative $path] holds fewer than five points between [format %g $low_band] and [format %g $high_band] Hz"
    }
    set least [lindex [lsort -real -index 1 $band] 0 0]
    set fitted [lmap point $band { expr {[lindex $point 0] <= $least ? $point : [continue]} }]
    if {[llength $fitted] < 5} {
        heimap::fail "[heimap::relative $path] reaches its least density at [format %g $least] Hz, too near the band's low end to fit"
    }
    lassign [white_and_flicker $fitted] white flicker
    if {$white <= 0} { heimap::fail "[heimap::relative $path] fits no positive white density" }
    list [expr {sqrt($white)}] [expr {$flicker / $white}]
}

# Least squares of the power density S = white + flicker / f over points
# {frequency density}. Returns {white flicker}.
proc comparator_noise::white_and_flicker {points} {
    lassign {0.0 0.0 0.0 0.0 0} sx sy sxx sxy count
    foreach point $points {
        lassign $point frequency density
        set x [expr {1.0 / $frequency}]
        set y [expr {$density * $density}]
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
        incr count
    }
    set flicker [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    list [expr {($sy - $flicker * $sx) / $count}] $flicker
}

# Crossing offsets from the echoed lines "cycle K OFFSET", as a dict of
# cycle to offset
proc comparator_noise::crossing_offsets {text} {
    set offsets [dict create]
    foreach {- index offset} [regexp -all -inline -line {^cycle (\S+) (\S+)\s*$} $text] {
        if {![string is integer -strict $index] || ![heimap::is_number $offset]} {
            heimap::fail "ngspice printed the crossing of cycle $index as '$offset'"
        }
        if {[dict exists $offsets $index]} { heimap::fail "ngspice printed cycle $index twice" }
        dict set offsets $index $offset
    }
    return $offsets
}

# RMS spread of the crossing offsets over the cycles after the lead. Each
# cycle must cross before its ramp ends. Returns {sigma count}.
proc comparator_noise::spread {offsets ramp least} {
    variable lead
    set kept {}
    dict for {cycle offset} $offsets {
        if {$cycle < $lead} continue
        if {$offset < 0 || $offset > $ramp} {
            heimap::fail [format "cycle %d crosses at %.4g ns, outside its %.4g ns ramp" $cycle [expr {$offset * 1e9}] [expr {$ramp * 1e9}]]
        }
        lappend kept $offset
    }
    set count [llength $kept]
    if {$count < max(2, $least)} {
        heimap::fail "only $count cycles after the lead hold a crossing, fewer than [expr {max(2, $least)}]"
    }
    set mean [expr {[tcl::mathop::+ {*}$kept] / double($count)}]
    set squares 0.0
    foreach offset $kept { set squares [expr {$squares + ($offset - $mean) ** 2}] }
    list [expr {sqrt($squares / ($count - 1))}] $count
}

# The spread of the crossing time referred to PR through the ramp's slope,
# in uV
proc comparator_noise::referred {sigma slope} {
    expr {$sigma * $slope * 1e6}
}

# MAIN

proc comparator_noise::run {} {
    variable cell
    variable cycles
    variable noise_step
    set settings [bench::settings]
    set folder [dict get $settings dir]
    set vdd [dict get $settings vdd]
    set spec [bench::specification $bench::predicted]
    set corner [bench::predicted_corner $bench::predicted $settings]
    set predicted [bench::prediction $bench::predicted $corner {noise_uv slope_pr_mv_ns noise_start_mv}]
    set sizes [heimap::netlist::read_sizes [file join $heimap::output sizes.tcl]]
    if {[catch {list [dict get $sizes cscg_ramp bias_n] [dict get $sizes cscg_ramp mirror_n]} bias]} {
        heimap::fail "sizes hold no bias diode and mirror of cscg_ramp"
    }

    # TRIP POINT AND NOISE DENSITY
    set output [bench::run_spice $folder noise [bench::deck $settings "noise of $cell at its trip point" [noise_lines $spec $bias $vdd]]]
    set values [bench::values $output {trip_v}]
    set trip [dict get $values trip_v]
    lassign [white_density [file join $folder density.txt]] density corner_hz

    # DECISION SPREAD WITH TRNOISE
    puts stdout "trnoise draws afresh in every run, so this spread differs from run to run; over $cycles cycles it scatters by about [format %.1f [expr {100.0 / sqrt(2.0 * $cycles)}]]% (1 sigma)."
    set slope [expr {[dict get $predicted slope_pr_mv_ns] * 1e6}]
    set amplitude [expr {$density / sqrt(2.0 * $noise_step)}]
    lassign [transient_lines $spec $bias $vdd $trip [expr {[dict get $predicted noise_start_mv] * 1e-3}] $slope $amplitude] lines period ramp
    set output [bench::run_spice $folder decision [bench::deck $settings "decision spread of $cell" $lines]]
    lassign [spread [crossing_offsets $output] $ramp $cycles] sigma count
    set sigma_uv [referred $sigma $slope]

    # FIGURES
    bench::figure trip_v $trip
    bench::figure density_nv [expr {$density * 1e9}]
    bench::figure flicker_corner_mhz [expr {$corner_hz * 1e-6}]
    bench::figure cycles $count
    bench::figure sigma_uv $sigma_uv
    bench::figure noise_uv [dict get $predicted noise_uv]
    bench::figure error_pct [bench::error_pct $sigma_uv [dict get $predicted noise_uv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { comparator_noise::run }]
}

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval ktc {
    variable cell   cscg_sampler
    variable low    1
    # The upper end stays at 100 GHz. The kit's cap_cmim puts a 55 mOhm
    # resistor in series with C2, whose white noise shows at PL above the
    # switch corner (about 100 MHz) and adds some 30 uV in quadrature when
    # integrated to 1 THz. It is no charge on C2, and 100 GHz still holds
    # all but about 0.1% of the kT/C power.
    variable high   100e9
    variable points 20
}

# NOISE

proc ktc::noise_lines {output input} {
    variable low
    variable high
    variable points
    list .control $bench::noise_solver \
        [format "noise %s %s dec %d %.6g %.6g" $output $input $points $low $high] \
        "setplot noise2" \
        "let noise_total = onoise_total" \
        "print noise_total" .endc
}

# RMS noise in volts from the log of a run of noise_lines
proc ktc::integrated {text} {
    set value [dict get [bench::values $text noise_total] noise_total]
    if {$value <= 0} { heimap::fail "ngspice integrated $value V of noise, which is no RMS value" }
    return $value
}

# S1 and S2 hold both plates at VREF, and the source runs at the top of the
# gate range on the dump path.
proc ktc::circuit_lines {spec} {
    set top [lindex [dict get $spec gate_range] 1]
    variable cell
    list "xdut vnon ppm s1 s2 pl pm vref vdd 0 $cell" \
        "vdd vdd 0 {vdd}" \
        "vref vref 0 dc [dict get $spec vref] ac 1" \
        "vnon vnon 0 $top" \
        "vppm ppm 0 0" \
        "vs1 s1 0 {vdd}" \
        "vs2 s2 0 {vdd}"
}

# MAIN

proc ktc::run {} {
    variable cell
    set settings [bench::settings]
    set folder [dict get $settings dir]
    set spec [bench::specification $bench::predicted]
    set predicted [bench::prediction $bench::predicted [bench::predicted_corner $bench::predicted $settings] {ktc_uv}]

    # The noise is read across C2's dielectric, not at the ports. Between a
    # port and its plate the extracted wiring adds tens of ohms, whose white
    # noise puts no charge on C2 but reads some 300 uV at PL up to 100 GHz.
    set plate [bench::plate_device [heimap::read_file [dict get $settings netlist]] $cell PL PM]
    set across [bench::plate_voltage $plate {pl pl pm pm}]
    puts stdout "C2: [lindex $plate 0], read as $across"
    set lines [concat [circuit_lines $spec] [noise_lines $across vref]]
    set output [bench::run_spice $folder ktc [bench::deck $settings "kT/C on C2 of $cell" $lines]]
    set noise_uv [expr {[integrated $output] * 1e6}]

    # kT/C is taken on C2 alone. The parasitics of PL and PM to ground add
    # their series combination to C2, which lowers the expected noise by half
    # the ratio of that capacitance to C2.
    bench::figure noise_uv $noise_uv
    bench::figure ktc_uv [dict get $predicted ktc_uv]
    bench::figure error_pct [bench::error_pct $noise_uv [dict get $predicted ktc_uv]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [bench::main { ktc::run }]
}

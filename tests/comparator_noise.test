source [file join [file dirname [file normalize [info script]]] helpers.tcl]
source [file join $project bench comparator_noise.tcl]

# FIXTURES
set cases [file join $project tests cases]

proc case {name} {
    file join $::cases $name
}

proc refusal {script} {
    list [catch {uplevel 1 $script} message options] [lindex [dict get $options -errorcode] 1]
}

# 1 when the value lies within the share of the reference, else the miss in
# words, so that a failure shows how far off the estimate was
proc near {value reference share} {
    set error [expr {$value / $reference - 1.0}]
    if {abs($error) <= $share} { return 1 }
    format "%.4g is %+.2f%% off %.4g" $value [expr {$error * 100.0}] $reference
}

# Crossing offsets of 1002 cycles, each 30 ns into its cycle plus Gaussian
# jitter. The seed is fixed, so every call draws the same normal deviates and
# only their scale changes with sigma.
set ramp_length 40e-9

proc jittered_offsets {cycles sigma} {
    expr {srand(12345)}
    set offsets [dict create]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set normal [expr {sqrt(-2.0 * log(rand())) * cos(2.0 * acos(-1.0) * rand())}]
        dict set offsets $cycle [expr {30e-9 + $sigma * $normal}]
    }
    return $offsets
}

set scratch [file join $scratch_root comparator_noise]
file mkdir $scratch

# SPREAD OF THE CROSSING TIME
test comparator_noise-1.1 {a 60 ps jitter over 1000 cycles is estimated within 3%} -body {
    lassign [comparator_noise::spread [jittered_offsets 1002 60e-12] $ramp_length 1000] sigma count
    list [near $sigma 60e-12 0.03] $count
} -result {1 1000}

test comparator_noise-1.2 {a 30 ps jitter is estimated within 3%} -body {
    near [lindex [comparator_noise::spread [jittered_offsets 1002 30e-12] $ramp_length 1000] 0] 30e-12 0.03
} -result 1

test comparator_noise-1.3 {a 90 ps jitter is estimated within 3%} -body {
    near [lindex [comparator_noise::spread [jittered_offsets 1002 90e-12] $ramp_length 1000] 0] 90e-12 0.03
} -result 1

# LEAST NUMBER OF CYCLES
test comparator_noise-2.1 {999 cycles after the lead are refused when 1000 are asked for} -body {
    comparator_noise::spread [jittered_offsets 1001 60e-12] $ramp_length 1000
} -returnCodes error -result {only 999 cycles after the lead hold a crossing, fewer than 1000}

test comparator_noise-2.2 {too few cycles is a refusal} -body {
    refusal { comparator_noise::spread [jittered_offsets 1001 60e-12] $ramp_length 1000 }
} -result {1 REFUSED}

test comparator_noise-2.3 {exactly 1000 cycles after the lead are accepted} -body {
    lindex [comparator_noise::spread [jittered_offsets 1002 60e-12] $ramp_length 1000] 1
} -result 1000

test comparator_noise-2.4 {a record of one cycle is refused however few cycles are asked for} -body {
    refusal { comparator_noise::spread [jittered_offsets 3 60e-12] $ramp_length 0 }
} -result {1 REFUSED}

# CROSSING OUTSIDE THE RAMP
test comparator_noise-3.1 {a crossing 0.1 ns after the ramp ends is refused} -body {
    set offsets [jittered_offsets 1002 60e-12]
    dict set offsets 500 [expr {$ramp_length + 0.1e-9}]
    comparator_noise::spread $offsets $ramp_length 1000
} -returnCodes error -result {cycle 500 crosses at 40.1 ns, outside its 40 ns ramp}

test comparator_noise-3.2 {a late crossing is a refusal} -body {
    set offsets [jittered_offsets 1002 60e-12]
    dict set offsets 500 [expr {$ramp_length + 0.1e-9}]
    refusal { comparator_noise::spread $offsets $ramp_length 1000 }
} -result {1 REFUSED}

test comparator_noise-3.3 {a crossing 0.1 ns before the ramp ends is accepted} -body {
    set offsets [jittered_offsets 1002 60e-12]
    dict set offsets 500 [expr {$ramp_length - 0.1e-9}]
    lindex [comparator_noise::spread $offsets $ramp_length 1000] 1
} -result 1000

# ECHOED CROSSING OFFSETS
test comparator_noise-4.1 {echoed offsets are read by cycle, other lines skipped} -body {
    comparator_noise::crossing_offsets "crossing            =  5.100000e-08\ncycle 0 3.01E-08\ncycle 1 2.99E-08 \ncycle 2 3.0003E-08\nNote: done"
} -result {0 3.01E-08 1 2.99E-08 2 3.0003E-08}

test comparator_noise-4.2 {a garbled offset is refused} -body {
    comparator_noise::crossing_offsets "cycle 4 3.6E-08\ncycle 5 4.2e-8x"
} -returnCodes error -result {ngspice printed the crossing of cycle 5 as '4.2e-8x'}

test comparator_noise-4.3 {a garbled offset is a refusal} -body {
    refusal { comparator_noise::crossing_offsets "cycle 5 4.2e-8x" }
} -result {1 REFUSED}

test comparator_noise-4.4 {a cycle printed twice is refused} -body {
    comparator_noise::crossing_offsets "cycle 4 3.6E-08\ncycle 4 3.7E-08"
} -returnCodes error -result {ngspice printed cycle 4 twice}

# WHITE DENSITY
# A spectrum in the layout of ngspice's wrdata: a white density, a flicker
# corner and, where given, a rise past it, from 1 kHz to 100 GHz at 20 points
# a decade
proc spectrum {name white corner {rise 0} {edit {}}} {
    set lines [list " frequency        inoise_spectrum"]
    for {set k 0} {$k <= 160} {incr k} {
        set frequency [expr {1e3 * 10 ** ($k / 20.0)}]
        set power [expr {$white * $white * (1.0 + $corner / $frequency) * ($rise > 0 ? 1.0 + ($frequency / $rise) ** 2 : 1.0)}]
        lappend lines [format " %.8e  %.8e" $frequency [expr {sqrt($power)}]]
    }
    set text [join $lines \n]\n
    if {$edit ne {}} { set text [apply [list text $edit] $text] }
    makeFile $text $name $::scratch
}

test comparator_noise-5.1 {white noise under a 45 MHz flicker corner is found within 1%, with its corner} -body {
    lassign [comparator_noise::white_density [spectrum plain.txt 16e-9 45e6]] white corner
    list [near $white 16e-9 0.01] [near $corner 45e6 0.02]
} -result {1 1}

test comparator_noise-5.2 {a rise past the least point is left out of the fit} -body {
    near [lindex [comparator_noise::white_density [spectrum rising.txt 20e-9 30e6 3e9]] 0] 20e-9 0.01
} -result 1

test comparator_noise-5.3 {a spectrum whose least point lies near the band's low end is refused} -body {
    comparator_noise::white_density [spectrum early.txt 20e-9 0 2e7]
} -returnCodes error -match glob -result {*reaches its least density at 1e+07 Hz, too near the band*s low end to fit}

test comparator_noise-5.4 {a spectrum with three points in the band is refused} -body {
    set path [spectrum sparse.txt 20e-9 30e6 0 {
        set kept {}
        foreach line [split [string trim $text \n] \n] {
            set frequency [lindex $line 0]
            if {![string is double -strict $frequency] || $frequency < 1e7 || $frequency > 1e9 || [lsearch {1.00000000e+07 1.00000000e+08 1.00000000e+09} $frequency] >= 0} {
                lappend kept $line
            }
        }
        join $kept \n
    }]
    refusal { comparator_noise::white_density $path }
} -result {1 REFUSED}

test comparator_noise-5.5 {a file of the output noise is refused with the columns it holds} -body {
    comparator_noise::white_density [spectrum output.txt 20e-9 30e6 0 { string map {inoise_spectrum onoise_spectrum} $text }]
} -returnCodes error -match glob -result {*holds the columns 'frequency onoise_spectrum', not frequency inoise_spectrum}

test comparator_noise-5.6 {a garbled row is refused} -body {
    refusal { comparator_noise::white_density [spectrum garbled.txt 20e-9 30e6 0 { regsub {(1\.00000000e\+08)  \S+} $text {\1  -nan} }] }
} -result {1 REFUSED}

test comparator_noise-5.7 {a garbled row is refused with the row} -body {
    comparator_noise::white_density [spectrum garbled.txt 20e-9 30e6 0 { regsub {(1\.00000000e\+08)  \S+} $text {\1  -nan} }]
} -returnCodes error -match glob -result {*has a row that is not 2 numbers*-nan*}

test comparator_noise-5.8 {the fit of white and flicker noise recovers both terms from exact points} -body {
    set points [lmap frequency {1e7 2e7 5e7 1e8 2e8} { list $frequency [expr {sqrt(4e-16 + 4e-16 * 3e7 / $frequency)}] }]
    lassign [comparator_noise::white_and_flicker $points] white flicker
    list [near $white 4e-16 1e-6] [near $flicker [expr {4e-16 * 3e7}] 1e-6]
} -result {1 1}

# REFERRAL TO THE INPUT
test comparator_noise-6.1 {a 60 ps spread on a 1.86 mV/ns ramp is referred as 111.6 uV} -body {
    set sigma [lindex [comparator_noise::spread [jittered_offsets 1002 60e-12] $ramp_length 1000] 0]
    near [comparator_noise::referred $sigma 1.86e6] 111.6 0.03
} -result 1

file delete -force $scratch

cleanupTests

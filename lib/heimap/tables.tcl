namespace eval heimap::tables {
    variable devices  {sg13_lv_nmos sg13_lv_pmos}
    variable lengths  {0.13 0.5 1.0 2.0 4.0}
    variable bodies   {0 0.45 0.9 1.35}
    variable step     0.05
    variable top      1.35
    # VDS rows kept from the 0.05 V sweep: dense near zero for switches,
    # every 0.1 V through the range of the sampling source
    variable drains   {0 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 1.0 1.2 1.35}
    # noise_factor is sid over 4kT gds at the corner's temperature. At VDS = 0
    # it is the thermal noise factor of a switch, which the kit's PMOS card
    # sets near 1.85. It falls well under 1 only where the device is off and
    # its conductance does not count. Elsewhere gds is the output conductance
    # and the ratio has no use, so lookups take it at VDS = 0 only.
    variable columns  {l vsb vgs vds id_w gm_id gds_w vdss vth cgg_w cjd_w cgdol_w cgsol_w sid_w noise_factor}
    variable width    1.0
    # The kit's cards do not scale the current with the finger width. A
    # 0.5 um NMOS of 0.13 um carries 10% to 20% less per um than the 1 um
    # device of the tables, and a 2.5 um PMOS some 3% more, so the sweeps
    # also hold devices of these finger widths, whose ratio per um to the
    # 1 um device the width tables keep at VSB = 0.
    variable finger_widths {0.5 2.0 5.0}
    variable width_columns {l w vgs vds factor}
    variable folder   [file join $heimap::root tables]
    variable loaded   [dict create]
    variable width_loaded [dict create]
}

# GENERATION

proc heimap::tables::deck {corner} {
    variable lengths
    variable bodies
    variable step
    variable top
    variable width
    set process [heimap::corners::get $corner process]
    set cap [heimap::corners::get $corner cap]
    set vdd [heimap::corners::get $corner vdd]
    set temp [heimap::corners::get $corner temp]
    set half [expr {$vdd / 2.0}]
    set probes {ids gm gds vdss vth cgg cjd cgdol cgsol sid}
    set nsave [lmap name $probes {string cat "@n.xn.nsg13_lv_nmos\[$name\]"}]
    set psave [lmap name $probes {string cat "@n.xp.nsg13_lv_pmos\[$name\]"}]
    variable finger_widths
    set fingers [heimap::ppm::indices $finger_widths]
    set nwide [lmap index $fingers {string cat "@n.xnw$index.nsg13_lv_nmos\[ids\]"}]
    set pwide [lmap index $fingers {string cat "@n.xpw$index.nsg13_lv_pmos\[ids\]"}]
    set wide_cards {}
    foreach finger $finger_widths index $fingers {
        lappend wide_cards "XNW$index nd ng ns 0 sg13_lv_nmos w=${finger}u l={length}" "XPW$index pd pg ps 0 sg13_lv_pmos w=${finger}u l={length}"
    }
    set deck "* heimap tables at corner $corner
.lib cornerMOSlv.lib mos_$process
.lib cornerCAP.lib cap_$cap
.temp $temp
.param length=1u

* NMOS UNDER TEST
XN nd ng ns 0 sg13_lv_nmos w=${width}u l={length}
VND nd ns 0
VNG ng ns 0
VNS ns 0 0

* PMOS UNDER TEST, BULK AT GROUND AND SOURCE BELOW IT
XP pd pg ps 0 sg13_lv_pmos w=${width}u l={length}
VPD pd ps 0
VPG pg ps 0
VPS 0 ps 0

* OTHER FINGER WIDTHS ON THE SAME BIAS
[join $wide_cards \n]

* MIM CAPACITORS OF TWO SHAPES
XCA ca 0 cap_cmim w=10u l=10u
XCB cb 0 cap_cmim w=20u l=5u
VCA ca 0 0
VCB cb 0 0

* UNIT INVERTER CHAIN
.subckt unit_inverter in out vdd vss
XMN out in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMP out in vdd vdd sg13_lv_pmos w=1.0u l=0.13u
.ends
VINV vinv 0 $vdd
VIN i0 0 pulse(0 $vdd 1n 50p 50p 2n 4n)
"
    for {set stage 1} {$stage <= 6} {incr stage} {
        append deck "XI$stage i[expr {$stage - 1}] i$stage vinv 0 unit_inverter\n"
    }
    append deck "
* DELAY STAGES AND OUTPUT GATES OF THE PPM GENERATOR
[join [heimap::ppm::table_subcircuits] \n]
[join [heimap::ppm::table_instances $vdd] \n]

.save [join $nsave] [join $psave] [join $nwide] [join $pwide] v(i3) v(i4) [join [heimap::ppm::table_vectors]]
.control
"
    foreach length $lengths {
        append deck "alterparam length = ${length}u\nreset\n"
        foreach body $bodies {
            set tag [string map {. p} "${length}_$body"]
            append deck "alter VNS dc = $body\nalter VPS dc = $body\n"
            append deck "dc VNG 0 [expr {$top + $step/2}] $step VND 0 [expr {$top + $step/2}] $step\n"
            append deck "wrdata nmos_$tag.dat [join $nsave]\n"
            if {$body == 0} { append deck "wrdata nmos_width_$tag.dat @n.xn.nsg13_lv_nmos\[ids\] [join $nwide]\n" }
            append deck "dc VPG 0 [expr {-$top - $step/2}] -$step VPD 0 [expr {-$top - $step/2}] -$step\n"
            append deck "wrdata pmos_$tag.dat [join $psave]\n"
            if {$body == 0} { append deck "wrdata pmos_width_$tag.dat @n.xp.nsg13_lv_pmos\[ids\] [join $pwide]\n" }
        }
    }
    append deck "op
echo cap_a = \$&@c.xca.c1\[capacitance\]
echo cap_b = \$&@c.xcb.c1\[capacitance\]
tran 5p 9n
meas tran inverter_fall trig v(i3) val=$half rise=2 targ v(i4) val=$half fall=2
meas tran inverter_rise trig v(i3) val=$half fall=2 targ v(i4) val=$half rise=2
tran 10p $heimap::ppm::charge_span
[join [heimap::ppm::table_measures $half] \n]
.endc
.end
"
    return $deck
}

proc heimap::tables::generate {corner into} {
    variable devices
    variable lengths
    variable bodies
    variable step
    variable drains
    variable width
    set run [heimap::spice_folder [file join $heimap::root build tables $corner]]
    set path [file join $run tables.sp]
    heimap::write_file $path [deck $corner]
    set log [heimap::run_spice $run $path]
    set count [llength [gates]]
    set thermal [expr {4.0 * $heimap::boltzmann * [heimap::corners::kelvin $corner]}]
    set header "# generated by heimap tables (lib/heimap/tables.tcl) from the kit's PSP models at corner $corner: [dict get [heimap::corners::get $corner] process], [heimap::corners::get $corner temp] C\n"

    # DEVICE TABLES
    foreach device $devices kind {nmos pmos} {
        set rows {}
        foreach length $lengths {
            foreach body $bodies {
                set tag [string map {. p} "${length}_$body"]
                set data [split [string trim [heimap::read_file [file join $run ${kind}_$tag.dat]]] \n]
                if {[llength $data] != $count * $count} {
                    heimap::fail "tables at $corner: $kind sweep $tag has [llength $data] points, not [expr {$count * $count}]"
                }
                for {set d 0} {$d < $count} {incr d} {
                    set vds [format %.2f [expr {$d * $step}]]
                    if {[lsearch -exact -real $drains $vds] < 0} continue
                    for {set g 0} {$g < $count} {incr g} {
                        set fields [lindex $data [expr {$d * $count + $g}]]
                        lassign [lmap {x value} $fields {expr {abs($value)}}] ids gm gds vdss vth cgg cjd cgdol cgsol sid
                        set vgs [format %.2f [expr {$g * $step}]]
                        set gmid [expr {$ids > 0 ? $gm / $ids : 0}]
                        set factor [expr {$gds > 0 ? $sid / ($thermal * $gds) : 0}]
                        lappend rows [join [list $length $body $vgs $vds \
                            [format %.5g [expr {$ids / $width}]] [format %.5g $gmid] \
                            [format %.5g [expr {$gds / $width}]] [format %.5g $vdss] [format %.5g $vth] \
                            [format %.5g [expr {$cgg / $width}]] [format %.5g [expr {$cjd / $width}]] \
                            [format %.5g [expr {$cgdol / $width}]] [format %.5g [expr {$cgsol / $width}]] \
                            [format %.5g [expr {$sid / $width}]] [format %.5g $factor]] \t]
                    }
                }
            }
        }
        variable columns
        heimap::write_file [file join $into $corner $device.tsv] "$header[join $columns \t]\n[join $rows \n]\n"
    }

    # FINGER WIDTH TABLES
    variable finger_widths
    variable width_columns
    foreach device $devices kind {nmos pmos} {
        set rows {}
        foreach length $lengths {
            set tag [string map {. p} "${length}_0"]
            set data [split [string trim [heimap::read_file [file join $run ${kind}_width_$tag.dat]]] \n]
            if {[llength $data] != $count * $count} {
                heimap::fail "tables at $corner: $kind width sweep $tag has [llength $data] points, not [expr {$count * $count}]"
            }
            foreach finger $finger_widths index [heimap::ppm::indices $finger_widths] {
                for {set d 1} {$d < $count} {incr d} {
                    set vds [format %.2f [expr {$d * $step}]]
                    if {[lsearch -exact -real $drains $vds] < 0} continue
                    for {set g 0} {$g < $count} {incr g} {
                        set currents [lmap {x value} [lindex $data [expr {$d * $count + $g}]] {expr {abs($value)}}]
                        set unit [lindex $currents 0]
                        set wide [expr {[lindex $currents [expr {$index + 1}]] / $finger}]
                        set factor [expr {$unit > 0 ? $wide / $unit : 1.0}]
                        lappend rows [join [list $length $finger [format %.2f [expr {$g * $step}]] $vds [format %.5g $factor]] \t]
                    }
                }
            }
        }
        heimap::write_file [file join $into $corner ${device}_width.tsv] "$header[join $width_columns \t]\n[join $rows \n]\n"
    }

    # CAPACITOR PER AREA AND PERIMETER
    set printed [dict create]
    foreach name [list cap_a cap_b inverter_fall inverter_rise {*}[heimap::ppm::table_names]] {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![heimap::is_number $value]} {
            heimap::fail "tables at $corner: ngspice printed no $name"
        }
        dict set printed $name $value
    }
    dict with printed {}
    # a = 100 carea + 40 cperi, b = 100 carea + 50 cperi
    set cperi [expr {($cap_b - $cap_a) / 10.0}]
    set carea [expr {($cap_a - 40.0 * $cperi) / 100.0}]
    heimap::write_file [file join $into $corner cap_cmim.tsv] \
        "${header}carea_f_per_um2\tcperi_f_per_um\n[format %.5g $carea]\t[format %.5g $cperi]\n"

    # UNIT INVERTER DELAY
    set delay [expr {($inverter_fall + $inverter_rise) / 2.0 * 1e9}]
    heimap::write_file [file join $into $corner inverter.tsv] \
        "${header}vdd\tfall_ns\trise_ns\tdelay_ns\n[heimap::corners::get $corner vdd]\t[format %.5g [expr {$inverter_fall * 1e9}]]\t[format %.5g [expr {$inverter_rise * 1e9}]]\t[format %.5g $delay]\n"

    # DELAY STAGE AND OUTPUT GATES
    set rows {}
    foreach load $heimap::ppm::load_widths index [heimap::ppm::indices $heimap::ppm::load_widths] {
        lappend rows [join [list $load [format %.5g [expr {[dict get $printed stage_fall_$index] * 1e9}]] \
                                [format %.5g [expr {[dict get $printed stage_rise_$index] * 1e9}]]] \t]
    }
    heimap::write_file [file join $into $corner delay_stage.tsv] "${header}load_w\tfall_ns\trise_ns\n[join $rows \n]\n"
    heimap::write_file [file join $into $corner output_gates.tsv] \
        "${header}rise_ns\tfall_ns\tcharge_fc\n[format %.5g [expr {$output_rise * 1e9}]]\t[format %.5g [expr {$output_fall * 1e9}]]\t[format %.5g [expr {-$output_charge * 1e15}]]\n"

    # SUPPLY CHARGE OF ONE DELAY STAGE PER CYCLE
    set rows {}
    foreach load $heimap::ppm::load_widths index [heimap::ppm::indices $heimap::ppm::load_widths] {
        lappend rows [join [list $load [format %.5g [expr {-[dict get $printed stage_charge_$index] * 1e15}]]] \t]
    }
    heimap::write_file [file join $into $corner stage_charge.tsv] "${header}load_w\tcharge_fc\n[join $rows \n]\n"
    return $heimap::spice_seconds
}

# LOOKUP

proc heimap::tables::path {corner name} {
    variable folder
    file join $folder $corner $name.tsv
}

proc heimap::tables::read_tsv {path} {
    if {![file isfile $path]} {
        heimap::fail "table [heimap::relative $path] not found; run heimap tables"
    }
    set rows {}
    set header {}
    foreach line [split [heimap::read_file $path] \n] {
        if {$line eq {} || [string match #* $line]} continue
        if {$header eq {}} {
            set header [split $line \t]
            continue
        }
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            heimap::fail "table [heimap::relative $path]: a row has [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields {
            if {![heimap::is_number $field]} {
                heimap::fail "table [heimap::relative $path]: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {![llength $rows]} {
        heimap::fail "table [heimap::relative $path] has no rows"
    }
    list $header $rows
}

# The VGS axis of the device tables, made once
proc heimap::tables::gates {} {
    variable step
    variable top
    variable gate_axis
    if {![info exists gate_axis]} {
        set gate_axis {}
        for {set g 0} {$g * $step <= $top + 1e-9} {incr g} { lappend gate_axis [expr {$g * $step}] }
    }
    return $gate_axis
}

proc heimap::tables::load {corner device} {
    variable loaded
    variable grid
    variable columns
    variable lengths
    variable bodies
    variable drains
    if {[dict exists $loaded $corner $device]} return
    heimap::corners::get $corner
    lassign [read_tsv [path $corner $device]] header rows
    if {$header ne $columns} {
        heimap::fail "table [heimap::relative [path $corner $device]] has columns '$header', not '$columns'"
    }
    if {[llength $rows] != [llength $lengths] * [llength $bodies] * [llength $drains] * [llength [gates]]} {
        heimap::fail "table [heimap::relative [path $corner $device]] has [llength $rows] rows, not a whole grid"
    }
    foreach row $rows {
        lassign $row l vsb vgs vds
        foreach name [lrange $columns 4 end] value [lrange $row 4 end] {
            lappend grid($corner,$device,[expr {double($l)}],[expr {double($vsb)}],$name) $value
        }
    }
    dict set loaded $corner $device 1
}

# The index below x on an axis, and the fraction of the step above it
proc heimap::tables::bracket {axis x what} {
    set low [lindex $axis 0]
    set high [lindex $axis end]
    if {$x < $low - 1e-9 || $x > $high + 1e-9} {
        heimap::fail "$what $x lies outside the tables ($low to $high)"
    }
    set last [expr {[llength $axis] - 2}]
    for {set i 0} {$i < $last} {incr i} {
        if {$x <= [lindex $axis [expr {$i + 1}]]} break
    }
    set x0 [lindex $axis $i]
    set x1 [lindex $axis [expr {$i + 1}]]
    set t [expr {($x - $x0) / double($x1 - $x0)}]
    list $i [expr {min(1.0, max(0.0, $t))}]
}

# Drain current and its thermal noise density follow the gate voltage
# exponentially below threshold, so both are interpolated in their logarithm
# along VGS and VSB wherever both ends are positive. Along VDS the same holds from 0.2 V up, where DIBL is exponential
# below threshold and the current is nearly flat above it. Nearer zero the
# channel is a resistor and stays linear.
proc heimap::tables::blend {y0 y1 t logarithmic} {
    if {$logarithmic && $y0 > 1e-30 && $y1 > 1e-30} {
        return [expr {exp(log($y0) + $t * (log($y1) - log($y0)))}]
    }
    expr {$y0 + $t * ($y1 - $y0)}
}

proc heimap::tables::lookup {corner device quantity vgs vds l {vsb 0}} {
    variable grid
    variable columns
    variable lengths
    variable bodies
    variable drains
    if {$quantity ni [lrange $columns 4 end]} {
        heimap::fail "the tables hold no quantity $quantity"
    }
    if {$quantity eq "noise_factor" && $vds != 0} {
        heimap::fail "the tables hold the noise factor at VDS = 0 only, not at $vds V"
    }
    load $corner $device
    set gates [gates]
    lassign [bracket $gates $vgs "$device VGS"] ig tg
    lassign [bracket $drains $vds "$device VDS"] id td
    lassign [bracket $lengths $l "$device L"] il tl
    lassign [bracket $bodies $vsb "$device VSB"] ib tb
    set count [llength $gates]
    set logarithmic [expr {$quantity in {id_w sid_w}}]
    set saturated [expr {$logarithmic && [lindex $drains $id] >= 0.2 - 1e-9}]
    set byl {}
    foreach li [list $il [expr {$il + 1}]] {
        set byb {}
        foreach bi [list $ib [expr {$ib + 1}]] {
            set key "$corner,$device,[expr {double([lindex $lengths $li])}],[expr {double([lindex $bodies $bi])}],$quantity"
            set values $grid($key)
            set byd {}
            foreach di [list $id [expr {$id + 1}]] {
                set y0 [lindex $values [expr {$di * $count + $ig}]]
                set y1 [lindex $values [expr {$di * $count + $ig + 1}]]
                lappend byd [blend $y0 $y1 $tg $logarithmic]
            }
            lappend byb [blend {*}$byd $td $saturated]
        }
        lappend byl [blend {*}$byb $tb $logarithmic]
    }
    blend {*}$byl $tl 0
}

# FINGER WIDTHS

proc heimap::tables::load_finger_widths {corner device} {
    variable width_loaded
    variable width_grid
    variable width_columns
    variable finger_widths
    variable lengths
    variable drains
    if {[dict exists $width_loaded $corner $device]} return
    heimap::corners::get $corner
    set name ${device}_width
    lassign [read_tsv [path $corner $name]] header rows
    if {$header ne $width_columns} {
        heimap::fail "table [heimap::relative [path $corner $name]] has columns '$header', not '$width_columns'"
    }
    if {[llength $rows] != [llength $lengths] * [llength $finger_widths] * ([llength $drains] - 1) * [llength [gates]]} {
        heimap::fail "table [heimap::relative [path $corner $name]] has [llength $rows] rows, not a whole grid"
    }
    foreach row $rows {
        lassign $row l w vgs vds factor
        lappend width_grid($corner,$device,[expr {double($l)}],[expr {double($w)}]) $factor
    }
    dict set width_loaded $corner $device 1
}

# Current per um of a finger of the given width over that of the tables'
# 1 um device, at VSB = 0. It is interpolated in 1/w, the way a narrow
# channel's edge weighs, and below the first drain row of the width tables
# the ratio of that row stands, since the channel is a resistor there.
proc heimap::tables::width_factor {corner device finger vgs vds l} {
    variable width_grid
    variable finger_widths
    variable lengths
    variable drains
    load_finger_widths $corner $device
    set narrowest [tcl::mathfunc::min {*}$finger_widths 1.0]
    set widest [tcl::mathfunc::max {*}$finger_widths 1.0]
    if {$finger < $narrowest - 1e-9 || $finger > $widest + 1e-9} {
        heimap::fail "$device finger width $finger um lies outside the width tables ($narrowest to $widest um)"
    }
    set axis [lsort -real -index 0 [concat [list {1.0 unit}] [lmap w $finger_widths {list [expr {1.0 / $w}] $w}]]]
    set inverse [lmap pair $axis {lindex $pair 0}]
    lassign [bracket $inverse [expr {1.0 / $finger}] "$device finger width"] iw tw
    set rows [lrange $drains 1 end]
    set gates [gates]
    lassign [bracket $gates $vgs "$device VGS"] ig tg
    lassign [bracket $rows [expr {max($vds, [lindex $rows 0])}] "$device VDS"] id td
    lassign [bracket $lengths $l "$device L"] il tl
    set count [llength $gates]
    set byl {}
    foreach li [list $il [expr {$il + 1}]] {
        set length [expr {double([lindex $lengths $li])}]
        set byw {}
        foreach wi [list $iw [expr {$iw + 1}]] {
            set w [lindex $axis $wi 1]
            if {$w eq "unit"} {
                lappend byw 1.0
                continue
            }
            set values $width_grid($corner,$device,$length,[expr {double($w)}])
            set byd {}
            foreach di [list $id [expr {$id + 1}]] {
                lappend byd [blend [lindex $values [expr {$di * $count + $ig}]] [lindex $values [expr {$di * $count + $ig + 1}]] $tg 0]
            }
            lappend byw [blend {*}$byd $td 0]
        }
        lappend byl [blend {*}$byw $tw 0]
    }
    blend {*}$byl $tl 0
}

# Drain current of a device of w um in nf fingers, with its finger width
# counted
proc heimap::tables::current {corner device w l nf vgs vds {vsb 0}} {
    expr {$w * [lookup $corner $device id_w $vgs $vds $l $vsb] * [width_factor $corner $device [expr {$w / double($nf)}] $vgs $vds $l]}
}

proc heimap::tables::scalar {corner name column} {
    lassign [read_tsv [path $corner $name]] header rows
    set index [lsearch -exact $header $column]
    if {$index < 0} {
        heimap::fail "table [heimap::relative [path $corner $name]] has no column $column"
    }
    lindex $rows 0 $index
}

# MIM capacitance of a w by l plate in F
proc heimap::tables::mim {corner w l} {
    expr {[scalar $corner cap_cmim carea_f_per_um2] * $w * $l + [scalar $corner cap_cmim cperi_f_per_um] * 2.0 * ($w + $l)}
}

# Side of a square MIM plate that gives the capacitance in pF at tt, on a
# 10 nm grid, because Magic centres the plate and a 5 nm half-side would snap
proc heimap::tables::square_plate {pf} {
    set area [scalar tt cap_cmim carea_f_per_um2]
    set edge [scalar tt cap_cmim cperi_f_per_um]
    set target [expr {$pf * 1e-12}]
    set side [expr {(-4.0 * $edge + sqrt(16.0 * $edge * $edge + 4.0 * $area * $target)) / (2.0 * $area)}]
    expr {round($side / 0.01) * 0.01}
}

proc heimap::tables::inverter_delay {corner} {
    scalar $corner inverter delay_ns
}

# Falling and rising delay of one delay stage at a load width, interpolated
# along the width between the table's rows
proc heimap::tables::delay_stage {corner width} {
    lassign [read_tsv [path $corner delay_stage]] header rows
    if {$header ne {load_w fall_ns rise_ns}} {
        heimap::fail "table [heimap::relative [path $corner delay_stage]] has columns '$header', not 'load_w fall_ns rise_ns'"
    }
    set widths [lmap row $rows { lindex $row 0 }]
    if {$widths ne [lsort -real -unique $widths] || [llength $widths] < 2} {
        heimap::fail "table [heimap::relative [path $corner delay_stage]] does not hold rising load widths"
    }
    lassign [bracket $widths $width "delay-stage load width"] index share
    lmap column {1 2} {
        blend [lindex $rows $index $column] [lindex $rows [expr {$index + 1}] $column] $share 0
    }
}

# Charge per cycle from VDD of one delay stage at a load width, in C
proc heimap::tables::stage_charge {corner width} {
    lassign [read_tsv [path $corner stage_charge]] header rows
    if {$header ne {load_w charge_fc}} {
        heimap::fail "table [heimap::relative [path $corner stage_charge]] has columns '$header', not 'load_w charge_fc'"
    }
    set widths [lmap row $rows { lindex $row 0 }]
    if {$widths ne [lsort -real -unique $widths] || [llength $widths] < 2} {
        heimap::fail "table [heimap::relative [path $corner stage_charge]] does not hold rising load widths"
    }
    lassign [bracket $widths $width "delay-stage load width"] index share
    expr {[blend [lindex $rows $index 1] [lindex $rows [expr {$index + 1}] 1] $share 0] * 1e-15}
}

# Charge per cycle from VDD of the inverter and NOR that end the PPM
# generator, with the tables' load on PPM, in C
proc heimap::tables::output_charge {corner} {
    expr {[scalar $corner output_gates charge_fc] * 1e-15}
}

# Delays of the inverter and NOR from PWM falling to PPM rising, and from the
# delayed edge falling to PPM falling
proc heimap::tables::output_gates {corner} {
    list [scalar $corner output_gates rise_ns] [scalar $corner output_gates fall_ns]
}

# Drops every loaded table, so that the next lookup reads the folder again
proc heimap::tables::forget {} {
    variable loaded
    variable grid
    variable width_loaded
    variable width_grid
    set loaded [dict create]
    set width_loaded [dict create]
    array unset grid
    array unset width_grid
}

namespace eval heimap::bias {
    # The comparator's kicks on a shared line moved Iramp by 7%, so it gets
    # a diode of its own.
    variable mirror {w 2.0 l 4.0}
    variable passes 6
}

# SIZING

# Copies of the ramp's diode
proc heimap::bias::size {ramp_sizes} {
    variable mirror
    if {![dict exists $ramp_sizes bias_n]} { heimap::fail "sizes of cscg_ramp hold no device bias_n" }
    set diode [dict get $ramp_sizes bias_n]
    set p [heimap::device sg13_lv_pmos [dict get $mirror w] [dict get $mirror l]]
    dict create copy_n $diode source_diode_p $p source_p $p diode_n $diode
}

# OPERATING POINT

proc heimap::bias::nmos_current {corner device vgs vds} {
    expr {[dict get $device w] * [heimap::tables::lookup $corner sg13_lv_nmos id_w $vgs $vds [dict get $device l] 0]}
}

proc heimap::bias::pmos_current {corner device vsg vsd} {
    expr {[dict get $device w] * [heimap::tables::lookup $corner sg13_lv_pmos id_w $vsg $vsd [dict get $device l] 0]}
}

# Diode gate voltage
proc heimap::bias::diode_voltage {corner kind device current} {
    set function [list apply {{corner kind device v} {
        heimap::bias::${kind}_current $corner $device $v $v
    }} $corner $kind $device]
    heimap::solve $function 0.05 1.3 $current "$kind diode voltage at $corner"
}

# Currents at their drain voltages
proc heimap::bias::figures {spec sizes ramp_sizes corner} {
    variable passes
    set vdd [heimap::corners::get $corner vdd]
    set vbias [heimap::ramp::bias_voltage $corner $spec $ramp_sizes]
    set copy [dict get $sizes copy_n]
    set source [dict get $sizes source_p]
    set diode [dict get $sizes diode_n]

    set current [nmos_current $corner $copy $vbias $vbias]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set vsg [diode_voltage $corner pmos [dict get $sizes source_diode_p] $current]
        set current [nmos_current $corner $copy $vbias [expr {$vdd - $vsg}]]
    }
    set output [pmos_current $corner $source $vsg $vsg]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set nbias [diode_voltage $corner nmos $diode $output]
        set output [pmos_current $corner $source $vsg [expr {$vdd - $nbias}]]
    }
    dict create nbias $nbias nbias_offset_mv [expr {($nbias - $vbias) * 1e3}] \
        bias_copy_ua [expr {$current * 1e6}] bias_output_ua [expr {$output * 1e6}] \
        bias_supply_ua [expr {($current + $output) * 1e6}]
}

# DEVICE LIST

heimap::netlist::define cscg_bias {
    ports {IBIAS NBIAS VDD VSS}
    devices {
        "copy of the ramp's diode on IBIAS"  {copy_n          {pbias IBIAS VSS VSS}}
        "PMOS mirror"                        {source_diode_p  {pbias pbias VDD VDD}
                                              source_p        {NBIAS pbias VDD VDD}}
        "comparator's bias diode"            {diode_n         {NBIAS NBIAS VSS VSS}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_bias {
    columns {
        copy         {copy_n}
        source_diode {source_diode_p}
        source       {source_p}
        diode        {diode_n}
    }
}

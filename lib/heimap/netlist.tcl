namespace eval heimap::netlist {
    variable cells {
        cscg_sampler {
            ports {VNON PPM S1 S2 PL PM VREF VDD VSS}
            devices {
                "sampling source"                    {source         {sd VNON VSS VSS}}
                "steering pair, PL or dump at VREF"  {steer_n        {PL PPM sd VSS}
                                                      steer_p        {PL ppm_b sd VDD}
                                                      dump_n         {VREF ppm_b sd VSS}
                                                      dump_p         {VREF PPM sd VDD}}
                "S1 from PM to VREF"                 {s1_n           {PM S1 VREF VSS}
                                                      s1_p           {PM s1_b VREF VDD}}
                "S2 from PL to VREF"                 {s2_n           {PL S2 VREF VSS}
                                                      s2_p           {PL s2_b VREF VDD}}
                "control inverters"                  {ppm_inverter_n {ppm_b PPM VSS VSS}
                                                      ppm_inverter_p {ppm_b PPM VDD VDD}
                                                      s1_inverter_n  {s1_b S1 VSS VSS}
                                                      s1_inverter_p  {s1_b S1 VDD VDD}
                                                      s2_inverter_n  {s2_b S2 VSS VSS}
                                                      s2_inverter_p  {s2_b S2 VDD VDD}}
                "C2, top plate on PL"                {c2             {PL PM}}
            }
        }
        cscg_comparator {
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
        cscg_ramp {
            ports {IBIAS EN PM PR VDD VSS}
            devices {
                "bias diode and ramp mirror"         {bias_n         {IBIAS IBIAS VSS VSS}
                                                      mirror_n       {rd IBIAS VSS VSS}}
                "enable into PM, else from VDD"      {enable_n       {PM EN rd VSS}
                                                      idle_p         {rd EN VDD VDD}}
                "C1, top plate on PR"                {c1             {PR PM}}
            }
        }
        cscg_ppm {
            ports {PWM PPM VDD VSS}
            devices {
                "first delay stage"                  {slow1_n        {slow1 PWM VSS VSS}
                                                      slow1_p        {slow1 PWM VDD VDD}
                                                      load1_p        {VDD slow1 VDD VDD}
                                                      restore1_n     {delayed1 slow1 VSS VSS}
                                                      restore1_p     {delayed1 slow1 VDD VDD}}
                "second delay stage"                 {slow2_n        {slow2 delayed1 VSS VSS}
                                                      slow2_p        {slow2 delayed1 VDD VDD}
                                                      load2_p        {VDD slow2 VDD VDD}
                                                      restore2_n     {delayed2 slow2 VSS VSS}
                                                      restore2_p     {delayed2 slow2 VDD VDD}}
                "inverter of the delayed edge"       {late_n         {late delayed2 VSS VSS}
                                                      late_p         {late delayed2 VDD VDD}}
                "NOR of PWM and the late edge"       {nor_pwm_n      {PPM PWM VSS VSS}
                                                      nor_late_n     {PPM late VSS VSS}
                                                      nor_late_p     {stack late VDD VDD}
                                                      nor_pwm_p      {PPM PWM stack VDD}}
            }
        }
    }
}

proc heimap::netlist::read_sizes {path} {
    if {![file isfile $path]} {
        heimap::fail "sizes [heimap::relative $path] not found; run heimap size"
    }
    set text [string trim [regsub -all -line {^#.*$} [heimap::read_file $path] {}]]
    if {[catch {dict size $text}]} {
        heimap::fail "sizes [heimap::relative $path] is not a Tcl dict"
    }
    return $text
}

proc heimap::netlist::instance {name nodes device} {
    set model [dict get $device model]
    set card "X[string toupper $name] [join $nodes] $model w=[dict get $device w]u l=[dict get $device l]u"
    if {$model ne "cap_cmim"} { append card " ng=[dict get $device nf]" }
    return $card
}

# DRAWN DEVICES

# The kit's generator draws outer source and drain strips z1 = 0.34 um wide
# and shares inner strips of z2 = 0.38 um between two fingers.
namespace eval heimap::netlist {
    variable outer_strip 0.34
    variable inner_strip 0.19
}

# A device as the layout draws and the extraction lists it: one instance per
# finger with the areas of its own strips, and pre_layout=0, which drops the
# overlap that the kit adds in schematics for wiring the extraction counts
# itself. The layout engine says which net takes the even strips.
proc heimap::netlist::drawn_instances {cell name nodes device} {
    variable outer_strip
    variable inner_strip
    set model [dict get $device model]
    if {$model eq "cap_cmim"} { return [list [instance $name $nodes $device]] }
    set sides [heimap::layout::strip_nets $cell $name]
    set gate [lindex $nodes 1]
    set body [lindex $nodes 3]
    set fingers [dict get $device nf]
    set width [expr {[dict get $device w] / $fingers}]
    set cards {}
    for {set finger 0} {$finger < $fingers} {incr finger} {
        if {$finger % 2} {
            set strips [list [expr {$finger + 1}] $finger]
        } else {
            set strips [list $finger [expr {$finger + 1}]]
        }
        set areas {}
        foreach strip $strips key {d s} {
            set across [expr {$strip == 0 || $strip == $fingers ? $outer_strip : $inner_strip}]
            set perimeter [expr {$across == $outer_strip ? 2 * ($width + $across) : $width + 2 * $across}]
            lappend areas [format "a%s=%.4gp p%s=%.4gu" $key [expr {$width * $across}] $key $perimeter]
        }
        set drain [dict get $sides even]
        set source [dict get $sides odd]
        lappend cards [format "X%s_%d %s %s %s %s %s w=%.4gu l=%su %s pre_layout=0" [string toupper $name] $finger \
            $drain $gate $source $body $model $width [dict get $device l] [join $areas]]
    }
    return $cards
}

proc heimap::netlist::nets {cell} {
    variable cells
    set spec [dict get $cells $cell]
    set found [dict get $spec ports]
    dict for {label group} [dict get $spec devices] {
        foreach {name nodes} $group {
            foreach node $nodes { if {$node ni $found} { lappend found $node } }
        }
    }
    return $found
}

# A schematic by default. The drawn style lists the devices as drawn and adds
# the wiring capacitance given as cards.
proc heimap::netlist::write {cell sizes path source {style schematic} {wiring {}}} {
    variable cells
    set spec [dict get $cells $cell]
    set lines [list "* generated by heimap netlist (lib/heimap/netlist.tcl) from $source" \
                   ".subckt $cell [join [dict get $spec ports]]"]
    dict for {label group} [dict get $spec devices] {
        lappend lines "* $label"
        foreach {name nodes} $group {
            if {![dict exists $sizes $name]} {
                heimap::fail "sizes of $cell hold no device $name"
            }
            if {$style eq "drawn"} {
                lappend lines {*}[drawn_instances $cell $name $nodes [dict get $sizes $name]]
            } else {
                lappend lines [instance $name $nodes [dict get $sizes $name]]
            }
        }
    }
    if {[llength $wiring]} { lappend lines "* wiring" {*}$wiring }
    lappend lines ".ends $cell"
    heimap::write_file $path [join $lines \n]\n
}

namespace eval heimap::cscg {
    # Sub-cell of each instance
    variable instances {
        sampler    cscg_sampler
        ramp       cscg_ramp
        comparator cscg_comparator
        ppm        cscg_ppm
        logic      cscg_logic
        init       cscg_init
        bias       cscg_bias
    }
}

# SIZES

# The whole cell is sized by its sub-cells, so its own sizes name only the
# cell of each instance.
proc heimap::cscg::size {sizes} {
    variable instances
    set whole [dict create]
    dict for {name cell} $instances {
        if {![dict exists $sizes $cell]} { heimap::fail "the whole cell needs the sizes of $cell" }
        dict set whole $name [dict create model $cell]
    }
    return $whole
}

# INSTANCE LIST

# The comparator has its own bias diode, fed by a copy of IBIAS, because
# its kicks on a shared line moved Iramp by 7% within a cycle.
heimap::netlist::define cscg {
    ports {VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT}
    devices {
        "sampler with S1, S2 and C2"         {sampler        {VNON PPM_OUT S1 S2 PL PM VREF VDD VSS}}
        "ramp sink with C1"                  {ramp           {IBIAS PWM_OUT PM PR VDD VSS}}
        "comparator"                         {comparator     {PR SW_RST SW_INV cmp_out nbias VDD VSS}}
        "bias mirror of the comparator"      {bias           {IBIAS nbias VDD VSS}}
        "PPM generator"                      {ppm            {sample PPM_OUT VDD VSS}}
        "PWM latch and gating"               {logic          {SW_RST SW_STT SW_COMP cmp_out PWM_OUT S1 S2 sample VDD VSS}}
        "init switch onto PL"                {init           {SW_INIT VINIT PL VDD VSS}}
    }
}

# FLOOR PLAN

# The plates stand over the later rows. C2 covers the end of the comparator
# that holds only its bias, with no pin and no Metal4 under the plate, and C1
# covers the PPM generator's delay stages beyond its pins, which is why the
# ramp is given its x. PR, PM and PL, the nodes on the plates, are routed
# first and so take the shortest ways, and no other net runs on the track
# beside them. SW_RST once ran beside PR and put 3.2 fF on it, whose kick at
# the end of auto-zero swamped the comparator's offset at ff.
heimap::assembly::plan cscg {
    rows {
        {logic}
        {sampler init bias {ramp 51.9}}
        {comparator ppm}
    }
    plates over
    ports {
        left  {VINIT SW_INIT VNON VREF IBIAS SW_RST SW_STT SW_COMP SW_INV}
        right {PWM_OUT PPM_OUT}
    }
    first {PR PM PL}
    quiet {PR PM PL}
}

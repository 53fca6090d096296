namespace eval heimap::logic {
    variable length     0.13
    variable gate       {n 0.5 p 0.5}
    # S1 and S2 drivers
    variable driver     {n 1.0 p 2.0}
    variable pwm_driver {n 0.5 p 1.0}
    # The delay of armed's fall is a stage of the PPM generator's kind, so
    # the tables' delay-stage characterisation gives it.
    variable slow       {n {0.5 0.13} p {0.5 1.0}}
    variable restore    {n {0.5 0.13} p {1.0 0.13}}
    variable load_length 2.0
    variable least_load  0.5
    variable widest_load 8.0
    # At the crossing PM lies below VREF by the comparator's offset and its
    # delay on the ramp, 25.5 mV at most in the schematic at ss. S1 and S2
    # must bring PM - PL back to half an LSB of that before S2 opens.
    variable undershoot_share 0.125
    # The schematic settles 1.11 times slower at tt and 1.16 times at ss than
    # C2 through S1 and S2 alone, for the capacitance of PM and PL.
    variable settling_factor 1.2
    # The charge per cycle was measured on the schematic at tt with its real
    # loads and 10 fF on PWM_OUT, in test logic-1.6's testbench. Other
    # corners scale it with the supply.
    variable cycle_charge 281.0e-15
    variable charge_vdd   1.2
}

# SIZING

proc heimap::logic::pair {sizes prefix pair} {
    variable length
    dict set sizes ${prefix}_n [heimap::device sg13_lv_nmos [dict get $pair n] $length]
    dict set sizes ${prefix}_p [heimap::device sg13_lv_pmos [dict get $pair p] $length]
}

# SETTLING BEFORE S2 OPENS

# Time for S1 and S2 together to bring PM - PL from the undershoot at the
# crossing to half an LSB
proc heimap::logic::settling_time {spec sampler_sizes corner} {
    variable undershoot_share
    variable settling_factor
    set vdd [heimap::corners::get $corner vdd]
    set vref [dict get $spec vref]
    set resistance 0.0
    foreach name {s1 s2} {
        set g [heimap::sampler::tg_conductance $corner $vdd $vref [dict get $sampler_sizes ${name}_n w] [dict get $sampler_sizes ${name}_p w]]
        if {$g <= 0} { heimap::fail "the tables give $name no conductance at VREF at $corner" }
        set resistance [expr {$resistance + 1.0 / $g}]
    }
    set tau [expr {$settling_factor * [dict get $spec c2_pf] * 1e-12 * $resistance}]
    set swing [dict get $spec swing]
    set half_lsb [expr {$swing / (1 << $heimap::sampler::lsb_bits) / 2.0}]
    expr {$tau * log($undershoot_share * $swing / $half_lsb)}
}

proc heimap::logic::delay {corner load} {
    lindex [heimap::tables::delay_stage $corner [expr {$load + $heimap::ppm::wiring / [heimap::ppm::load_per_width $corner]}]] 0
}

# The least load whose delay covers the settling at tt, ss and ff
proc heimap::logic::load_width {spec sampler_sizes} {
    variable least_load
    variable widest_load
    set load $least_load
    while {$load <= $widest_load} {
        set short 0
        foreach corner [heimap::corners::signed] {
            if {[delay $corner $load] * 1e-9 < [settling_time $spec $sampler_sizes $corner]} { set short 1; break }
        }
        if {!$short} { return [format %.2f $load] }
        set load [expr {$load + 0.01}]
    }
    heimap::fail "no delay-stage load up to $widest_load um covers the settling of PM and PL before S2 opens"
}

# Sizes of every gate, and the delay stage's load
proc heimap::logic::size {spec sampler_sizes} {
    variable gate
    variable driver
    variable pwm_driver
    variable slow
    variable restore
    variable load_length
    set sizes [dict create]
    foreach prefix {started_rst started_hold started_b_comp started_b_hold stt_inverter
                    waiting_out waiting_stt reset_started reset_waiting
                    armed_reset armed_hold armed_b_rst armed_b_hold
                    s2_nand_stt s2_nand_armed open_rst open_armed
                    pwm_started pwm_s1 pwm_buffer s2_open sample_started sample_open sample_buffer} {
        set sizes [pair $sizes $prefix $gate]
    }
    set sizes [pair $sizes sample_driver $pwm_driver]
    foreach {prefix pair} [list late_slow $slow late_restore $restore] {
        foreach kind {n p} model {sg13_lv_nmos sg13_lv_pmos} {
            lassign [dict get $pair $kind] w l
            dict set sizes ${prefix}_$kind [heimap::device $model $w $l]
        }
    }
    dict set sizes late_load_p [heimap::device sg13_lv_pmos [load_width $spec $sampler_sizes] $load_length]
    set sizes [pair $sizes s2_driver $driver]
    set sizes [pair $sizes s1_driver $driver]
    pair $sizes pwm_driver $pwm_driver
}

# FIGURES AT ONE CORNER

proc heimap::logic::figures {spec sizes sampler_sizes corner} {
    variable cycle_charge
    variable charge_vdd
    set vdd [heimap::corners::get $corner vdd]
    set charge [expr {$cycle_charge * $vdd / $charge_vdd}]
    dict create logic_charge_fc [expr {$charge * 1e15}] \
        s2_delay_ns [delay $corner [dict get $sizes late_load_p w]] \
        s2_settling_ns [expr {[settling_time $spec $sampler_sizes $corner] * 1e9}] \
        logic_supply_ua [expr {$charge * [dict get $spec update_rate_mhz] * 1e6 * 1e6}]
}

# DEVICE LIST

heimap::netlist::define cscg_logic {
    ports {SW_RST SW_STT SW_COMP OUT PWM S1 S2 SAMPLE VDD VSS}
    devices {
        "started latch, set by SW_COMP and cleared by SW_RST"
                                             {started_rst_n    {started SW_RST VSS VSS}
                                              started_hold_n   {started started_b VSS VSS}
                                              started_rst_p    {started_stack SW_RST VDD VDD}
                                              started_hold_p   {started started_b started_stack VDD}
                                              started_b_comp_n {started_b SW_COMP VSS VSS}
                                              started_b_hold_n {started_b started VSS VSS}
                                              started_b_comp_p {started_b_stack SW_COMP VDD VDD}
                                              started_b_hold_p {started_b started started_b_stack VDD}}
        "reset of the armed latch, at the crossing or the fall of SW_STT once started"
                                             {stt_inverter_n   {stt_b SW_STT VSS VSS}
                                              stt_inverter_p   {stt_b SW_STT VDD VDD}
                                              waiting_out_n    {waiting OUT VSS VSS}
                                              waiting_stt_n    {waiting stt_b VSS VSS}
                                              waiting_stt_p    {waiting_stack stt_b VDD VDD}
                                              waiting_out_p    {waiting OUT waiting_stack VDD}
                                              reset_started_n  {reset started_b VSS VSS}
                                              reset_waiting_n  {reset waiting VSS VSS}
                                              reset_started_p  {reset_stack started_b VDD VDD}
                                              reset_waiting_p  {reset waiting reset_stack VDD}}
        "armed latch, set by SW_RST"         {armed_reset_n    {armed reset VSS VSS}
                                              armed_hold_n     {armed armed_b VSS VSS}
                                              armed_reset_p    {armed_stack reset VDD VDD}
                                              armed_hold_p     {armed armed_b armed_stack VDD}
                                              armed_b_rst_n    {armed_b SW_RST VSS VSS}
                                              armed_b_hold_n   {armed_b armed VSS VSS}
                                              armed_b_rst_p    {armed_b_stack SW_RST VDD VDD}
                                              armed_b_hold_p   {armed_b armed armed_b_stack VDD}}
        "delay of armed's fall"              {late_slow_n      {armed_slow armed VSS VSS}
                                              late_slow_p      {armed_slow armed VDD VDD}
                                              late_load_p      {VDD armed_slow VDD VDD}
                                              late_restore_n   {armed_late armed_slow VSS VSS}
                                              late_restore_p   {armed_late armed_slow VDD VDD}}
        "S2, SW_STT and armed late"          {s2_nand_stt_n    {s2_b SW_STT s2_stack VSS}
                                              s2_nand_armed_n  {s2_stack armed_late VSS VSS}
                                              s2_nand_stt_p    {s2_b SW_STT VDD VDD}
                                              s2_nand_armed_p  {s2_b armed_late VDD VDD}
                                              s2_driver_n      {S2 s2_b VSS VSS}
                                              s2_driver_p      {S2 s2_b VDD VDD}}
        "S1, SW_RST or not armed"            {open_rst_n       {open SW_RST VSS VSS}
                                              open_armed_n     {open armed_b VSS VSS}
                                              open_rst_p       {open_stack SW_RST VDD VDD}
                                              open_armed_p     {open armed_b open_stack VDD}
                                              s1_driver_n      {S1 open VSS VSS}
                                              s1_driver_p      {S1 open VDD VDD}}
        "PWM, started and S1 open, buffered twice"
                                             {pwm_started_n    {pwm_early started_b VSS VSS}
                                              pwm_s1_n         {pwm_early S1 VSS VSS}
                                              pwm_started_p    {pwm_stack started_b VDD VDD}
                                              pwm_s1_p         {pwm_early S1 pwm_stack VDD}
                                              pwm_buffer_n     {pwm_b pwm_early VSS VSS}
                                              pwm_buffer_p     {pwm_b pwm_early VDD VDD}
                                              pwm_driver_n     {PWM pwm_b VSS VSS}
                                              pwm_driver_p     {PWM pwm_b VDD VDD}}
        "SAMPLE, started and S2 closed, buffered twice"
                                             {s2_open_n        {s2_open S2 VSS VSS}
                                              s2_open_p        {s2_open S2 VDD VDD}
                                              sample_started_n {sample_early started_b VSS VSS}
                                              sample_open_n    {sample_early s2_open VSS VSS}
                                              sample_started_p {sample_stack started_b VDD VDD}
                                              sample_open_p    {sample_early s2_open sample_stack VDD}
                                              sample_buffer_n  {sample_b sample_early VSS VSS}
                                              sample_buffer_p  {sample_b sample_early VDD VDD}
                                              sample_driver_n  {SAMPLE sample_b VSS VSS}
                                              sample_driver_p  {SAMPLE sample_b VDD VDD}}
    }
}

# LAYOUT PLAN

heimap::layout::plan cscg_logic {
    columns {
        stt_inverter    {stt_inverter_n stt_inverter_p}
        waiting_stt_p   {waiting_stt_p}
        waiting_out     {waiting_out_n waiting_out_p}
        waiting_stt_n   {waiting_stt_n}
        reset_waiting_n {reset_waiting_n}
        reset_waiting   {reset_started_n reset_waiting_p}
        reset_started_p {reset_started_p}
        started_b_comp_p {started_b_comp_p}
        started_b_hold  {started_b_hold_n started_b_hold_p}
        started_b_comp_n {started_b_comp_n}
        started_rst_n   {started_rst_n}
        started_hold    {started_hold_n started_hold_p}
        started_rst_p   {started_rst_p}
        pwm_started_p   {pwm_started_p}
        pwm_s1          {pwm_started_n pwm_s1_p}
        pwm_s1_n        {pwm_s1_n}
        pwm_buffer      {pwm_buffer_n pwm_buffer_p}
        pwm_driver      {pwm_driver_n pwm_driver_p}
        armed_reset_p   {armed_reset_p}
        armed_hold      {armed_reset_n armed_hold_p}
        armed_hold_n    {armed_hold_n}
        armed_b_hold_n  {armed_b_hold_n}
        armed_b_hold    {armed_b_rst_n armed_b_hold_p}
        armed_b_rst_p   {armed_b_rst_p}
        open_rst_p      {open_rst_p}
        open_armed      {open_rst_n open_armed_p}
        open_armed_n    {open_armed_n}
        s1_driver       {s1_driver_n s1_driver_p}
        s2_nand_armed_n {s2_nand_armed_n}
        s2_nand_stt     {s2_nand_stt_n s2_nand_stt_p}
        s2_nand_armed_p {s2_nand_armed_p}
        s2_driver       {s2_driver_n s2_driver_p}
        late_slow       {late_slow_n late_slow_p}
        late_load       {late_load_p}
        late_restore    {late_restore_n late_restore_p}
        s2_open         {s2_open_n s2_open_p}
        sample_started_p {sample_started_p}
        sample_open     {sample_started_n sample_open_p}
        sample_open_n   {sample_open_n}
        sample_buffer   {sample_buffer_n sample_buffer_p}
        sample_driver   {sample_driver_n sample_driver_p}
    }
}

namespace eval heimap::logic {
    variable length     0.13
    variable gate       {n 0.5 p 0.5}
    # S1 and S2 drivers
    variable driver     {n 1.0 p 2.0}
    variable pwm_driver {n 0.5 p 1.0}
    # The charge per cycle was measured on the schematic at tt with its real
    # loads and 10 fF on PWM_OUT. Other corners scale it with the supply.
    variable cycle_charge 145.4e-15
    variable charge_vdd   1.2
}

# SIZING

proc heimap::logic::pair {sizes prefix pair} {
    variable length
    dict set sizes ${prefix}_n [heimap::device sg13_lv_nmos [dict get $pair n] $length]
    dict set sizes ${prefix}_p [heimap::device sg13_lv_pmos [dict get $pair p] $length]
}

# Fixed sizes of every gate
proc heimap::logic::size {} {
    variable gate
    variable driver
    variable pwm_driver
    set sizes [dict create]
    foreach prefix {started_rst started_hold started_b_comp started_b_hold stt_inverter
                    waiting_out waiting_stt reset_started reset_waiting
                    armed_reset armed_hold armed_b_rst armed_b_hold
                    s2_nand_stt s2_nand_armed open_rst open_armed
                    pwm_started pwm_s1 pwm_buffer} {
        set sizes [pair $sizes $prefix $gate]
    }
    set sizes [pair $sizes s2_driver $driver]
    set sizes [pair $sizes s1_driver $driver]
    pair $sizes pwm_driver $pwm_driver
}

# FIGURES AT ONE CORNER

proc heimap::logic::figures {spec corner} {
    variable cycle_charge
    variable charge_vdd
    set vdd [heimap::corners::get $corner vdd]
    set charge [expr {$cycle_charge * $vdd / $charge_vdd}]
    dict create logic_charge_fc [expr {$charge * 1e15}] \
        logic_supply_ua [expr {$charge * [dict get $spec update_rate_mhz] * 1e6 * 1e6}]
}

# DEVICE LIST

heimap::netlist::define cscg_logic {
    ports {SW_RST SW_STT SW_COMP OUT PWM S1 S2 VDD VSS}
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
        "S2, SW_STT and armed"               {s2_nand_stt_n    {s2_b SW_STT s2_stack VSS}
                                              s2_nand_armed_n  {s2_stack armed VSS VSS}
                                              s2_nand_stt_p    {s2_b SW_STT VDD VDD}
                                              s2_nand_armed_p  {s2_b armed VDD VDD}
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
    }
}

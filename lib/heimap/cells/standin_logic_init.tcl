# STAND-INS FOR CSCG_LOGIC AND CSCG_INIT
# These two cells are throwaway stand-ins, so that the whole cell can be
# netlisted, drawn and checked before the real cells are designed. They have
# the real cells' ports but not their function. This file, its line in
# pkgIndex.tcl and the call of heimap::standin::sizes in heimap size go when
# lib/heimap/cells/logic.tcl and init.tcl arrive.

namespace eval heimap::standin {}

proc heimap::standin::sizes {} {
    set small_n [heimap::device sg13_lv_nmos 0.5 0.13]
    set small_p [heimap::device sg13_lv_pmos 1.0 0.13]
    set logic [dict create]
    foreach name {s1 s2 pwm comp} {
        dict set logic ${name}_n $small_n
        dict set logic ${name}_p $small_p
    }
    set init [dict create gate_n $small_n gate_p $small_p inverter_n $small_n inverter_p $small_p]
    dict create cscg_logic $logic cscg_init $init
}

# STAND-IN LOGIC: ONE INVERTER PER PORT

heimap::netlist::define cscg_logic {
    ports {SW_RST SW_STT SW_COMP OUT PWM S1 S2 VDD VSS}
    devices {
        "stand-in inverters"                 {s1_n           {S1 SW_RST VSS VSS}
                                              s1_p           {S1 SW_RST VDD VDD}
                                              s2_n           {S2 SW_STT VSS VSS}
                                              s2_p           {S2 SW_STT VDD VDD}
                                              pwm_n          {PWM OUT VSS VSS}
                                              pwm_p          {PWM OUT VDD VDD}
                                              comp_n         {comp_b SW_COMP VSS VSS}
                                              comp_p         {comp_b SW_COMP VDD VDD}}
    }
}

heimap::layout::plan cscg_logic {
    columns {
        s1   {s1_n s1_p}
        s2   {s2_n s2_p}
        pwm  {pwm_n pwm_p}
        comp {comp_n comp_p}
    }
}

# STAND-IN INIT SWITCH

heimap::netlist::define cscg_init {
    ports {SW_INIT VINIT PL VDD VSS}
    devices {
        "stand-in gate from VINIT to PL"     {gate_n         {PL SW_INIT VINIT VSS}
                                              gate_p         {PL init_b VINIT VDD}}
        "stand-in control inverter"          {inverter_n     {init_b SW_INIT VSS VSS}
                                              inverter_p     {init_b SW_INIT VDD VDD}}
    }
}

heimap::layout::plan cscg_init {
    columns {
        gate     {gate_n gate_p}
        inverter {inverter_n inverter_p}
    }
}

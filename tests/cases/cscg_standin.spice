* Stand-in of the whole cell for the tests until cells/cscg.spice is built.
* The top is assembled by hand, and the logic, init and bias cells are copies
* of their schematic prototypes. The sampler, ramp, comparator and PPM
* generator come from the tool's own netlists.
.subckt cscg VDD VSS IBIAS VREF VINIT VNON SW_RST SW_INIT SW_STT SW_COMP SW_INV PWM_OUT PPM_OUT
xsampler VNON PPM_OUT S1 S2 PL PM VREF VDD VSS cscg_sampler
xramp IBIAS PWM_OUT PM PR VDD VSS cscg_ramp
xcomparator PR SW_RST SW_INV cmp_out NBIAS VDD VSS cscg_comparator
xbias IBIAS NBIAS VDD VSS cscg_bias
xppm PWM_OUT PPM_OUT VDD VSS cscg_ppm
xlogic SW_RST SW_STT SW_COMP cmp_out PWM_OUT S1 S2 VDD VSS cscg_logic
xinit SW_INIT VINIT PL VDD VSS cscg_init
.ends cscg

* PWM latch and gating logic of cscg, schematic prototype
.subckt cscg_logic SW_RST SW_STT SW_COMP OUT PWM S1 S2 VDD VSS

* STARTED LATCH
* started = NOR(SW_RST, started_b), started_b = NOR(SW_COMP, started)
XSTARTED_RST_N started SW_RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSTARTED_HOLD_N started started_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSTARTED_RST_P started_stack SW_RST VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XSTARTED_HOLD_P started started_b started_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XSTARTED_B_COMP_N started_b SW_COMP VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSTARTED_B_HOLD_N started_b started VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSTARTED_B_COMP_P started_b_stack SW_COMP VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XSTARTED_B_HOLD_P started_b started started_b_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* RESET OF THE ARMED LATCH
* stt_b = NOT SW_STT
XSTT_INVERTER_N stt_b SW_STT VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XSTT_INVERTER_P stt_b SW_STT VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* waiting = NOR(OUT, stt_b), high while SW_STT is high and OUT is low
XWAITING_OUT_N waiting OUT VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XWAITING_STT_N waiting stt_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XWAITING_STT_P waiting_stack stt_b VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XWAITING_OUT_P waiting OUT waiting_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
* reset = NOR(started_b, waiting)
XRESET_STARTED_N reset started_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRESET_WAITING_N reset waiting VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XRESET_STARTED_P reset_stack started_b VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XRESET_WAITING_P reset waiting reset_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* ARMED LATCH
* armed = NOR(reset, armed_b), armed_b = NOR(SW_RST, armed)
XARMED_RESET_N armed reset VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XARMED_HOLD_N armed armed_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XARMED_RESET_P armed_stack reset VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XARMED_HOLD_P armed armed_b armed_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XARMED_B_RST_N armed_b SW_RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XARMED_B_HOLD_N armed_b armed VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XARMED_B_RST_P armed_b_stack SW_RST VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XARMED_B_HOLD_P armed_b armed armed_b_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1

* S2
* s2_b = NAND(SW_STT, armed), S2 = NOT s2_b
XS2_NAND_STT_N s2_b SW_STT s2_stack VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XS2_NAND_ARMED_N s2_stack armed VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XS2_NAND_STT_P s2_b SW_STT VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XS2_NAND_ARMED_P s2_b armed VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XS2_DRIVER_N S2 s2_b VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XS2_DRIVER_P S2 s2_b VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1

* S1
* open = NOR(SW_RST, armed_b), S1 = NOT open
XOPEN_RST_N open SW_RST VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XOPEN_ARMED_N open armed_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XOPEN_RST_P open_stack SW_RST VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XOPEN_ARMED_P open armed_b open_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XS1_DRIVER_N S1 open VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XS1_DRIVER_P S1 open VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1

* PWM
* PWM falls only after S1 has closed, and two inverters delay it past S2.
* pwm_a = NOR(started_b, S1), PWM = pwm_a buffered twice
XPWM_STARTED_N pwm_a started_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XPWM_S1_N pwm_a S1 VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XPWM_STARTED_P pwm_stack started_b VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPWM_S1_P pwm_a S1 pwm_stack VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPWM_BUFFER_N pwm_b pwm_a VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XPWM_BUFFER_P pwm_b pwm_a VDD VDD sg13_lv_pmos w=0.50u l=0.13u ng=1
XPWM_DRIVER_N PWM pwm_b VSS VSS sg13_lv_nmos w=0.50u l=0.13u ng=1
XPWM_DRIVER_P PWM pwm_b VDD VDD sg13_lv_pmos w=1.00u l=0.13u ng=1
.ends cscg_logic

* SW_INIT switch of cscg, schematic prototype
.subckt cscg_init SW_INIT VINIT PL VDD VSS

* INIT SWITCH FROM VINIT TO PL
XINIT_N PL SW_INIT VINIT VSS sg13_lv_nmos w=9.70u l=0.13u ng=5
XINIT_P PL init_b VINIT VDD sg13_lv_pmos w=9.70u l=0.13u ng=5

* CONTROL INVERTER
XINIT_INVERTER_N init_b SW_INIT VSS VSS sg13_lv_nmos w=1.00u l=0.13u ng=1
XINIT_INVERTER_P init_b SW_INIT VDD VDD sg13_lv_pmos w=2.00u l=0.13u ng=1
.ends cscg_init

* bias mirror of cscg, schematic prototype
.subckt cscg_bias IBIAS NBIAS VDD VSS

* COPY OF IBIAS
XCOPY_N pbias IBIAS VSS VSS sg13_lv_nmos w=1.05u l=4.00u ng=1

* PMOS MIRROR
XSOURCE_DIODE_P pbias pbias VDD VDD sg13_lv_pmos w=2.00u l=4.00u ng=1
XSOURCE_P NBIAS pbias VDD VDD sg13_lv_pmos w=2.00u l=4.00u ng=1

* COMPARATOR BIAS DIODE
XDIODE_N NBIAS NBIAS VSS VSS sg13_lv_nmos w=1.05u l=4.00u ng=1
.ends cscg_bias

# Default CSCG specification, the one signed off
kit                ihp-sg13g2
update_rate_mhz    5
vdd                1.2
full_scale_ns      100
window_ns          5
c1_pf              0.2
c2_pf              0.5
gate_range         {0.15 0.70}
vref               0.75
swing              0.2
ibias_ua           2
calibration_levels 8

* output stage of the counter bit for the routing grid: the inverter to Q and the
* inverter to Q_N, with a narrow gate of s2 beside them (the feedback inverter,
* whose output is a pin here)
.subckt toy_tff_out Q Q_N F s2 VDD VSS
XP9 F s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN9 F s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP11 Q s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN11 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP12 Q_N Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN12 Q_N Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

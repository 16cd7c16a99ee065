* scratch toggle flip-flop with an active-low reset, 26 devices in 13 columns.
* the master takes Q through a transmission gate while CLK is low and the slave
* takes mq while CLK is high. reset holds mq low through the master's nor and Q_N
* high through the slave's nand, so Q stays low when RESET_B rises in either clock phase
.subckt scratch_tff Q Q_N CLK RESET_B VDD VSS
XP0 cb CLK VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 cb CLK VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 r RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 r RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 m1 CLK Q VDD sg13_lv_pmos w=0.64u l=0.13u
XN2 m1 cb Q VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 pm m1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 mq m1 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 mq r pm VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 mq r VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP5 p1 mq VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN5 n1 mq VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP6 m1 cb p1 VDD sg13_lv_pmos w=0.64u l=0.13u
XN6 m1 CLK n1 VSS sg13_lv_nmos w=0.55u l=0.13u
XP7 s1 cb mq VDD sg13_lv_pmos w=0.64u l=0.13u
XN7 s1 CLK mq VSS sg13_lv_nmos w=0.55u l=0.13u
XP8 Q_N s1 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN8 Q_N s1 n3 VSS sg13_lv_nmos w=0.55u l=0.13u
XP9 Q_N RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN9 n3 RESET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP10 p2 Q_N VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN10 n2 Q_N VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP11 s1 CLK p2 VDD sg13_lv_pmos w=0.64u l=0.13u
XN11 s1 cb n2 VSS sg13_lv_nmos w=0.55u l=0.13u
XP12 Q Q_N VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN12 Q Q_N VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

* toy transparent-high latch of transmission gates, Q follows D while G is high
.subckt toy_latch Q D G VDD VSS
XP0 gb G VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 gb G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 m gb D VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 m G D VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 qb m VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 qb m VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 f qb VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN3 f qb VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 m G f VDD sg13_lv_pmos w=0.64u l=0.13u
XN4 m gb f VSS sg13_lv_nmos w=0.55u l=0.13u
XP5 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN5 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

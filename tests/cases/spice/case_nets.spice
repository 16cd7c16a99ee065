.subckt udp_inv_1 Y A VDD VSS
XP0 y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y y VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y y VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

* toy inverter for the width tests
.subckt toy_inv Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

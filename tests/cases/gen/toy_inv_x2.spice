* toy inverter of two fingers for the poly bar tests
.subckt toy_inv_x2 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.68u l=0.13u ng=2
XN0 Y A VSS VSS sg13_lv_nmos w=1.1u l=0.13u ng=2
.ends

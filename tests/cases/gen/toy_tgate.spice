* toy transmission gate with its own select inverter, Y = A while S is high
.subckt toy_tgate Y A S VDD VSS
XP0 sb S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 sb S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y sb A VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y S A VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

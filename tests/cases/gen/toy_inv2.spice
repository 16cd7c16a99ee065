* toy pair of inverters in series for the width tests
.subckt toy_inv2 Y A VDD VSS
XP0 m A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 m A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y m VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y m VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

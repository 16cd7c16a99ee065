* toy two-input nand for the width tests
.subckt toy_nand2 Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 Y B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A m VSS sg13_lv_nmos w=0.55u l=0.13u
XN1 m B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

* an nmos row whose widest finger holds no contact
.subckt narrow_nmos Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 Y A VSS VSS sg13_lv_nmos w=0.25u l=0.13u
.ends

* toy cell with one split column of a 1.12 um pmos over a 0.96 um nmos, whose
* channel has no room for two pads 0.48 um apart, and an inverter beside it
.subckt toy_split_wide Y A B VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN0 Y B VSS VSS sg13_lv_nmos w=0.96u l=0.13u
XP1 m A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 m A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

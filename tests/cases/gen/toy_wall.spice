* toy cell whose output Y walls off the middle of the row: with the columns in
* recipe order, the input A has gates on both sides of Y's contacts
.subckt toy_wall Y Y2 A VDD VSS
XP0 m A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 m A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y m VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y m VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 Y2 A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 Y2 A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

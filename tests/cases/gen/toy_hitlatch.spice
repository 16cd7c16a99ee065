* toy hit latch, qb = !(R & (H | Q)) and Q = !qb; qb and Q each have drains in
* both rows, and with the columns in schematic order qb routes only with a strap
.subckt toy_hitlatch Q H R VDD VSS
XP0 ps H VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 qb Q ps VDD sg13_lv_pmos w=0.84u l=0.13u
XP2 qb R VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 qb H ns VSS sg13_lv_nmos w=0.55u l=0.13u
XN1 qb Q ns VSS sg13_lv_nmos w=0.55u l=0.13u
XN2 ns R VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 Q qb VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 Q qb VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

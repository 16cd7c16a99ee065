* toy or-and-invert, qb = !(R & (H | Q)); with its columns in a fixed order it
* routes only with a strap on qb, or in another order only with a short contact run
.subckt toy_oai21 qb H Q R VDD VSS
XP0 ps H VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 qb Q ps VDD sg13_lv_pmos w=0.84u l=0.13u
XP2 qb R VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 qb H ns VSS sg13_lv_nmos w=0.55u l=0.13u
XN1 qb Q ns VSS sg13_lv_nmos w=0.55u l=0.13u
XN2 ns R VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

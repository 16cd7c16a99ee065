* toy cell whose node q has drains in both rows at one boundary, which the
* gate net G must cross; q also drives the gate of the last column
.subckt toy_dogleg y q A G VDD VSS
XP0 y G VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 y G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 q A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 q A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 s G q VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 t G q VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 VDD q s VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 VSS q t VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

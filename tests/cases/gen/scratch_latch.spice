* scratch latch of clocked inverters with an active-low set, 16 devices in 8 columns.
* m takes !D while G is high; x = !(m & SET_B) drives Q_N through an inverter, and
* the feedback clocked inverter holds m = !x while G is low
.subckt scratch_latch Q_N D G SET_B VDD VSS
XP0 gb G VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 gb G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 pa D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 na D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 m gb pa VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 m G na VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 x m VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 x m nx VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 x SET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 nx SET_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP5 pf x VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN5 nf x VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP6 m G pf VDD sg13_lv_pmos w=0.64u l=0.13u
XN6 m gb nf VSS sg13_lv_nmos w=0.55u l=0.13u
XP7 Q_N x VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN7 Q_N x VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

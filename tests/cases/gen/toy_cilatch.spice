* toy transparent-high latch of clocked inverters, Q follows D while G is high;
* the storage node m sits between the two cut columns of the clocked inverters
.subckt toy_cilatch Q D G VDD VSS
XP0 gb G VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 gb G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 pa D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 nb D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 m gb pa VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 m G nb VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 m G pc VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 m gb nd VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 pc Q VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 nd Q VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP5 Q m VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN5 Q m VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

* toy chain of four inverters, Y = A, whose inner nodes u and v can take
* Metal2 trunks; w cannot, because the output drains beside its gate wall it in
.subckt toy_chain Y A VDD VSS
XP0 u A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 u A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 v u VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 v u VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 w v VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 w v VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 Y w VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 Y w VSS VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

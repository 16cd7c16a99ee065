* toy inverter with both devices stacked, Y = !A; the stack nodes pa and na can
* share diffusion without a contact in both rows at once
.subckt toy_stack Y A VDD VSS
XP0 pa A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 na A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 Y A pa VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 Y A na VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

* scratch dice latch, 20 devices in 10 columns. four storage nodes x1 to x4 hold
* x1 = x3 = D and x2 = x4 = !D; node k is pulled up by a pmos gated by node k-1 and
* down by an nmos gated by node k+1. each node has a transmission gate that writes it
* while G is high, and Q is taken at x1
.subckt scratch_dice Q D G VDD VSS
XP0 gb G VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 gb G VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 db D VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 db D VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2 Q x4 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN2 Q x2 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP3 x2 Q VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN3 x2 x3 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 x3 x2 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 x3 x4 VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP5 x4 x3 VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN5 x4 Q VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP6 Q gb D VDD sg13_lv_pmos w=0.64u l=0.13u
XN6 Q G D VSS sg13_lv_nmos w=0.55u l=0.13u
XP7 x2 gb db VDD sg13_lv_pmos w=0.64u l=0.13u
XN7 x2 G db VSS sg13_lv_nmos w=0.55u l=0.13u
XP8 x3 gb D VDD sg13_lv_pmos w=0.64u l=0.13u
XN8 x3 G D VSS sg13_lv_nmos w=0.55u l=0.13u
XP9 x4 gb db VDD sg13_lv_pmos w=0.64u l=0.13u
XN9 x4 G db VSS sg13_lv_nmos w=0.55u l=0.13u
.ends

* udpix_ebufn_2: three-state read-out driver, active-low enable
* each output finger is its own series stack, so the stack nodes stay
* uncontacted inside shared diffusion
.subckt udpix_ebufn_2 Z A TE_B VDD VSS
XP0 an A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 an A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 en TE_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN1 en TE_B VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP4 enb en VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN4 enb en VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP2A pa enb VDD VDD sg13_lv_pmos w=1.1u l=0.13u
XP3A Z an pa VDD sg13_lv_pmos w=1.1u l=0.13u
XP2B pb enb VDD VDD sg13_lv_pmos w=1.1u l=0.13u
XP3B Z an pb VDD sg13_lv_pmos w=1.1u l=0.13u
XN3A na en VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2A Z an na VSS sg13_lv_nmos w=0.74u l=0.13u
XN3B nb en VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XN2B Z an nb VSS sg13_lv_nmos w=0.74u l=0.13u
.ends udpix_ebufn_2

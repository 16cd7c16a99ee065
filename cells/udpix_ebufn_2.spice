* udpix_ebufn_2: three-state read-out driver, active-low enable
* TE_B drives the pmos enables directly and the nmos enables through one
* inverter; the output and enable devices have two fingers each
.subckt udpix_ebufn_2 Z A TE_B VDD VSS
XP0 an A VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XN0 an A VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XP1 en TE_B VDD VDD sg13_lv_pmos w=1.0u l=0.13u
XN1 en TE_B VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP2 pn TE_B VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XP3 Z an pn VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XN3 nn en VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XN2 Z an nn VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
.ends udpix_ebufn_2

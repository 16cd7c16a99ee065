.subckt udp_inv_1 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.1.2u l=130n
.ends

* udpixel test netlist
.SUBCKT udp_inv_1 A Y VDD VSS
* pull-down
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1 ; one finger
XP0 Y A VDD VDD sg13_lv_pmos
+ w=1.12u l=0.13u $ width on its own line
+ ng=2
MN1 Y A VSS VSS SG13_LV_NMOS W = 1.48e-6 L=130e-9
.ENDS udp_inv_1

.subckt udp_other A B
XN0 A B B B sg13_lv_nmos w=1u l=1u
.ends

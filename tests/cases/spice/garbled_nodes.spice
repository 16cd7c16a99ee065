.subckt udp_inv_1 A Y VDD VSS
XN0 Y A VSS sg13_lv_nmos w=740n l=130n
.ends

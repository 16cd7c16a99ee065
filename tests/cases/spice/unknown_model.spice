.subckt udp_inv_1 A Y VDD VSS
XN0 Y A VSS VSS sg13_hv_nmos w=740n l=450n
.ends

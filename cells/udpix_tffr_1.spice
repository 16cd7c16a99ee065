* udpix_tffr_1: counter bit, Q toggles on the rising CLK edge and RESET_B low clears it
* the master takes Q through a transmission gate while CLK is low and holds a through a
* clocked nand of b and RESET_B while CLK is high, so reset forces a high and b low there.
* the slave takes b while CLK is high, and its nand with RESET_B holds s2 high in either
* phase. Q = !s2 and Q_N = !Q, so neither storage node carries the pin loads
.subckt udpix_tffr_1 Q Q_N CLK RESET_B VDD VSS
XP0 cb CLK VDD VDD sg13_lv_pmos w=0.64u l=0.13u
XN0 cb CLK VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 a CLK Q VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 a cb Q VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 b a VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN2 b a VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 y cb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP4 a b y VDD sg13_lv_pmos w=0.42u l=0.13u
XP5 a RESET_B y VDD sg13_lv_pmos w=0.42u l=0.13u
XN3 a CLK z1 VSS sg13_lv_nmos w=0.42u l=0.13u
XN4 z1 b z2 VSS sg13_lv_nmos w=0.42u l=0.13u
XN5 z2 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP6 s1 cb b VDD sg13_lv_pmos w=0.42u l=0.13u
XN6 s1 CLK b VSS sg13_lv_nmos w=0.42u l=0.13u
XP7 s2 s1 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP8 s2 RESET_B VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN7 s2 s1 n3 VSS sg13_lv_nmos w=0.42u l=0.13u
XN8 n3 RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP9 p2 s2 VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XP10 s1 CLK p2 VDD sg13_lv_pmos w=0.42u l=0.13u
XN9 n2 s2 VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XN10 s1 cb n2 VSS sg13_lv_nmos w=0.42u l=0.13u
XP11 Q s2 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN11 Q s2 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP12 Q_N Q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN12 Q_N Q VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends udpix_tffr_1

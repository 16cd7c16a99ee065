* udpix_hitlatch_1: hit latch, set while HIT is high, cleared while RESET_B is low
* qb = !(RESET_B & (HIT | qf)) and qf = !qb, so RESET_B low holds qb high and
* clear wins over a hit; Q = !qb drives the load outside the loop
.subckt udpix_hitlatch_1 Q HIT RESET_B VDD VSS
XP0 ps HIT VDD VDD sg13_lv_pmos w=0.84u l=0.13u
XP1 qb qf ps VDD sg13_lv_pmos w=0.84u l=0.13u
XP2 qb RESET_B VDD VDD sg13_lv_pmos w=1.06u l=0.13u
XN0 ns HIT VSS VSS sg13_lv_nmos w=0.84u l=0.13u
XN1 ns qf VSS VSS sg13_lv_nmos w=0.55u l=0.13u
XN2 qb RESET_B ns VSS sg13_lv_nmos w=0.84u l=0.13u
XP4 qf qb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
XN4 qf qb VSS VSS sg13_lv_nmos w=0.42u l=0.13u
XP3 Q qb VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN3 Q qb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends udpix_hitlatch_1

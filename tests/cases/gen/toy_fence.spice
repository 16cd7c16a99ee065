* toy cell whose two pass columns join the same four nets p, q, s and t, with
* an output inverter that takes three Metal1 levels in its pmos row and two in
* its nmos row at each of its contact lines; placed between the pass columns,
* it leaves three of eight levels for the four nets that cross it
.subckt toy_fence Y A B G VDD VSS
XP0 p A q VDD sg13_lv_pmos w=0.42u l=0.13u
XN0 s A t VSS sg13_lv_nmos w=0.42u l=0.13u
XP1 p B q VDD sg13_lv_pmos w=0.42u l=0.13u
XN1 s B t VSS sg13_lv_nmos w=0.42u l=0.13u
XP2 Y G VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 Y G VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ends

* toy_einvn with one device line cut short
.subckt toy_einvn Z A TE_B VDD VSS
X0 en TE_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
X1 en TE_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X2 p A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u w=1u l=0.13u
X3 Z TE_B p VDD sg13_lv_pmos w=1u l=0.13u
X4 Z en n VSS sg13_lv_nmos w=0.6u l=
X5 n A VSS VSS sg13_lv_nmos w=0.6u l=0.13u
Cw0 Z VSS 1.2e-16
Cw1 A en 3.4e-17
Rw0 Z Z__1 12.5
.ends toy_einvn

* cap_toy: capacitors only, one on each pin
* the teraohm gives Z a path to VSS for the operating point, which would be singular without it
.subckt cap_toy Z A TE_B VDD VSS
CA A VSS 2.1f
CTE_B TE_B VDD 3.4f
CZ Z VSS 5.6f
RZ Z VSS 1T
.ends cap_toy

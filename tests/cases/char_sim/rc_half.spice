* rc_half: Z divides A in two, so it never reaches the 98% that settles a rising output
.subckt rc_half Z A VDD VSS
R1 A Z 20k
R2 Z VSS 20k
C1 Z VSS 10f
.ends rc_half

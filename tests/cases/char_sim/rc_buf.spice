* rc_buf: 20 kOhm from A into 10 fF on Z, a buffer for the characteriser's deck
.subckt rc_buf Z A VDD VSS
R1 A Z 20k
C1 Z VSS 10f
.ends rc_buf

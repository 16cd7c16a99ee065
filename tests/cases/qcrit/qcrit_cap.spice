* a storage node that is a 10 fF capacitor alone, whose critical charge is C VDD / 2
.subckt qcrit_cap N VDD VSS
C0 N VSS 10f
.ends qcrit_cap

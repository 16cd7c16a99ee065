* 10 kOhm driving 10 fF from a 1 ps falling edge, measured as enable_fall
vte te_b 0 pwl(0 1.2 50p 1.2 51p 0)
r1 te_b z 10k
c1 z 0 10f

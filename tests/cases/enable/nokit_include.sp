* a model file that does not exist
.include nokit.lib
vte te_b 0 pwl(0 1.2 50p 1.2 51p 0)
r1 te_b z 10k
c1 z 0 10f

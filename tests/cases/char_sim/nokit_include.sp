* a model file that does not exist
.include nokit.lib
vin a 0 pwl(0 0 20p 0 51p 1.2)
r1 a z 10k
c1 z 0 10f

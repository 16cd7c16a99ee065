* the output node is named y, so the waveform has no v(z)
vin a 0 pwl(0 0 20p 0 51p 1.2)
r1 a y 10k
c1 y 0 10f

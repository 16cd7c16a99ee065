* the output node is named y, so the waveform has no v(z)
vte te_b 0 pwl(0 1.2 50p 1.2 51p 0)
r1 te_b y 10k
c1 y 0 10f

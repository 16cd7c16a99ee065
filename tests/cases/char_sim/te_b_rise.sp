* udpix_ebufn_2, TE_B rises with A low at typ_1p20V_25C, charge drawn from VDD
.lib ${models}/cornerMOSlv.lib mos_tt
.temp 25
.include ${netlist}

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 0
xdut z a te_b vdd vss udpix_ebufn_2
cz z 0 5.4993f

* 0.0966 ns from 20% to 80% is a 161 ps ramp, here from 20 ps, and the window ends 1000 ps after it
vte te_b 0 pwl(0 0 20p 0 181p 1.2)
.tran 0.5p 1181p 0 0.5p

.control
run
meas tran drawn integ i(vvdd) from=0 to=1181p
print drawn
.endc
.end

* udpix_ebufn_2, TE_B falls with A high and Z starting low at typ_1p20V_25C, charge drawn from VDD
.lib ${models}/cornerMOSlv.lib mos_tt
.temp 25
.include ${netlist}

vvdd vdd 0 1.2
vvss vss 0 0
va a 0 1.2
xdut z a te_b vdd vss udpix_ebufn_2
cz z 0 5.4993f
.ic v(z)=0

* 0.0966 ns from 20% to 80% is a 161 ps ramp, here from 20 ps; the window is the characteriser's, and the run goes 1 ps past it
vte te_b 0 pwl(0 1.2 20p 1.2 181p 0)
.tran 0.5p ${tail}p 0 0.5p

.control
run
meas tran drawn integ i(vvdd) from=0 to=${stop}p
meas tran zend find v(z) at=${stop}p
print drawn
print zend
.endc
.end

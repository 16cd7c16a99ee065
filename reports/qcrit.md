<!-- made by python3 benches/qcrit.py udpix_hitlatch_1 --report build/qcrit/qcrit.md at ac2d355 -->
# Critical charge

Least charge of a 10 ps rise, 100 ps fall double-exponential pulse that upsets the held value, struck at one storage node on the extracted netlist, to 5% on a log scale from 0.1 fC to 1000 fC. Each figure is the largest charge seen to hold. `python3 benches/qcrit.py udpix_hitlatch_1 --report build/qcrit/qcrit.md` made it in 72 ngspice runs (42 s).

| Cell | Node | Stored value | Corner | Critical charge (fC) |
|---|---|---|---|---|
| udpix_hitlatch_1 | qf | 1 | typ_1p20V_25C | 16 |
| udpix_hitlatch_1 | qf | 0 | typ_1p20V_25C | 28.4 |
| udpix_hitlatch_1 | qb | 1 | typ_1p20V_25C | 27.4 |
| udpix_hitlatch_1 | qb | 0 | typ_1p20V_25C | 20.5 |
| udpix_hitlatch_1 | qf | 1 | slow_1p08V_125C | 12 |
| udpix_hitlatch_1 | qf | 0 | slow_1p08V_125C | 18.4 |
| udpix_hitlatch_1 | qb | 1 | slow_1p08V_125C | 18.4 |
| udpix_hitlatch_1 | qb | 0 | slow_1p08V_125C | 15.4 |

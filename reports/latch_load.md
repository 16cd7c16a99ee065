<!-- made by python3 benches/latch_load.py udpix_hitlatch_1 --report build/latch_load/latch_load.md at ac2d355 -->
# udpix_hitlatch_1: constraints under load

Each recovery, removal and least pulse of the Liberty file, applied at its own slews and value on the extracted netlist with a lumped capacitor on Q. Recovery must leave Q at 1, removal at 0, a pulse at its written value, within 2% of the rail at the end of the run. `python3 benches/latch_load.py udpix_hitlatch_1 --report build/latch_load/latch_load.md` made it in 128 ngspice runs (40 s): 0 of 128 points miss.

| Corner | Constraint | Slews (ps) | Value (ps) | Promised Q | Q at 23.4 fF (V) | Q at 64.8 fF (V) | Q at 180 fF (V) | Q at 300 fF (V) |
|---|---|---|---:|---:|---:|---:|---:|---:|
| typ_1p20V_25C | HIT high pulse | 18.6 | 69.2 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | HIT high pulse | 516.4 | 247.8 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | HIT high pulse | 1263.0 | 342.2 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | HIT high pulse | 2507.4 | 417.7 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | RESET_B recovery against HIT | 18.6, 18.6 | 65.5 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | RESET_B recovery against HIT | 18.6, 2507.4 | 1656.8 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | RESET_B recovery against HIT | 2507.4, 18.6 | 388.4 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | RESET_B recovery against HIT | 2507.4, 2507.4 | 1271.7 | 1 | 1.200 | 1.200 | 1.200 | 1.200 |
| typ_1p20V_25C | RESET_B removal against HIT | 18.6, 18.6 | -40.0 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B removal against HIT | 18.6, 2507.4 | -288.1 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B removal against HIT | 2507.4, 18.6 | -250.4 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B removal against HIT | 2507.4, 2507.4 | -596.4 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B low pulse | 18.6 | 57.4 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B low pulse | 516.4 | 233.2 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B low pulse | 1263.0 | 332.4 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| typ_1p20V_25C | RESET_B low pulse | 2507.4 | 429.9 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | HIT high pulse | 18.6 | 106.7 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | HIT high pulse | 516.4 | 362.1 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | HIT high pulse | 1263.0 | 529.1 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | HIT high pulse | 2507.4 | 674.5 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | RESET_B recovery against HIT | 18.6, 18.6 | 100.2 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | RESET_B recovery against HIT | 18.6, 2507.4 | 1751.0 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | RESET_B recovery against HIT | 2507.4, 18.6 | 540.4 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | RESET_B recovery against HIT | 2507.4, 2507.4 | 1335.9 | 1 | 1.080 | 1.080 | 1.080 | 1.080 |
| slow_1p08V_125C | RESET_B removal against HIT | 18.6, 18.6 | -58.0 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B removal against HIT | 18.6, 2507.4 | -423.7 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B removal against HIT | 2507.4, 18.6 | -361.4 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B removal against HIT | 2507.4, 2507.4 | -727.0 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B low pulse | 18.6 | 84.0 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B low pulse | 516.4 | 337.5 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B low pulse | 1263.0 | 487.3 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |
| slow_1p08V_125C | RESET_B low pulse | 2507.4 | 638.7 | 0 | 0.000 | 0.000 | 0.000 | 0.000 |

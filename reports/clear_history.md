<!-- made by python3 benches/clear_history.py udpix_hitlatch_1 --report build/clear_history/clear_history.md at f2ddec1 -->
# udpix_hitlatch_1: the clear after each input history

The clear arc from each start state, reached through the characteriser's own write and through the input histories of the cell's use, at every slew and load of the Liberty's clear tables, on the extracted netlist. A point misses when its delay or transition exceeds the table value by more than 5% or 2 ps. `python3 benches/clear_history.py udpix_hitlatch_1 --report build/clear_history/clear_history.md` made it in 300 measured edges (50 s): 0 of 300 points miss.

| Corner | Start | History | Misses | Greatest delay ratio | At (ps, fF) | Greatest transition ratio | At (ps, fF) |
|---|---|---|---:|---:|---|---:|---|
| typ_1p20V_25C | !HIT&RESET_B&Q | written | 0 | 1.000 | 18.6, 1.0 | 1.009 | 1263.0, 1.0 |
| typ_1p20V_25C | !HIT&RESET_B&Q | set, enable held | 0 | 1.000 | 18.6, 1.0 | 1.009 | 1263.0, 1.0 |
| typ_1p20V_25C | !HIT&RESET_B&Q | release, enable high | 0 | 1.000 | 18.6, 1.0 | 1.009 | 1263.0, 1.0 |
| typ_1p20V_25C | HIT&RESET_B&Q | written | 0 | 1.000 | 329.4, 1.0 | 1.003 | 96.6, 1.0 |
| typ_1p20V_25C | HIT&RESET_B&Q | set, enable held | 0 | 1.000 | 18.6, 64.8 | 1.003 | 96.6, 1.0 |
| typ_1p20V_25C | HIT&RESET_B&Q | release, enable high | 0 | 1.000 | 1263.0, 1.0 | 1.003 | 96.6, 1.0 |
| slow_1p08V_125C | !HIT&RESET_B&Q | written | 0 | 1.000 | 18.6, 1.0 | 1.006 | 2507.4, 1.0 |
| slow_1p08V_125C | !HIT&RESET_B&Q | set, enable held | 0 | 1.000 | 18.6, 1.0 | 1.006 | 2507.4, 1.0 |
| slow_1p08V_125C | !HIT&RESET_B&Q | release, enable high | 0 | 1.000 | 18.6, 1.0 | 1.006 | 2507.4, 1.0 |
| slow_1p08V_125C | HIT&RESET_B&Q | written | 0 | 0.999 | 1263.0, 1.0 | 1.001 | 329.4, 1.0 |
| slow_1p08V_125C | HIT&RESET_B&Q | set, enable held | 0 | 1.000 | 2507.4, 300.0 | 1.002 | 329.4, 1.0 |
| slow_1p08V_125C | HIT&RESET_B&Q | release, enable high | 0 | 1.000 | 1263.0, 1.0 | 1.002 | 329.4, 1.0 |

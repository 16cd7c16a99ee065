# Library cells beside the kit's

Each cell and its nearest kit cell are characterised by `python3 -m char --compare build/char/kit_comparison.md` on the netlists that `signoff extract signoff/udpixel.toml` writes, on the same benches, at every corner. A ratio is the cell's figure over the kit cell's at the same grid point, so a ratio above 1 is slower, larger or hungrier. The architecture asks for at most 1.10 in every delay.

## udpix_ebufn_2 beside sg13g2_ebufn_2

Area 16.330 um2 against 18.144 um2 of sg13g2_ebufn_2, ratio 0.900.

| Corner | Figure | Middle point | At the middle | Greatest ratio | At |
|---|---|---|---:|---:|---|
| typ_1p20V_25C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.035 | 1.118 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.024 | 1.100 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z delay | 329.4 ps | 1.022 | 1.036 | 96.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z delay | 329.4 ps | 1.028 | 1.050 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.016 | 1.067 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.005 | 1.122 | 1263.0 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.008 | 1.120 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.006 | 1.104 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z transition | 329.4 ps | 1.001 | 1.053 | 18.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z transition | 329.4 ps | 1.009 | 1.056 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.008 | 1.131 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.006 | 1.082 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.088 | 1.105 | 96.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise energy | 329.4 ps, 134.1 fF | 0.994 | 1.011 | 18.6 ps, 604.5 fF |
| typ_1p20V_25C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.085 | 1.091 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.069 | 1.074 | 18.6 ps, 134.1 fF |
| typ_1p20V_25C | A capacitance | | 1.018 | | 2.955 fF against 2.902 fF |
| typ_1p20V_25C | TE_B capacitance | | 1.025 | | 5.522 fF against 5.388 fF |
| typ_1p20V_25C | Z capacitance | | 1.124 | | 5.798 fF against 5.157 fF |
| typ_1p20V_25C | leakage, mean of states | | 0.963 | | 208.7 pW against 216.6 pW |
| slow_1p08V_125C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.029 | 1.120 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.022 | 1.108 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z delay | 329.4 ps | 1.034 | 1.050 | 96.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z delay | 329.4 ps | 1.028 | 1.052 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.015 | 1.071 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.006 | 1.124 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.008 | 1.119 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.006 | 1.099 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z transition | 329.4 ps | 1.002 | 1.040 | 18.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z transition | 329.4 ps | 1.006 | 1.052 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.008 | 1.128 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.006 | 1.083 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.101 | 1.110 | 96.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise energy | 329.4 ps, 134.1 fF | 1.001 | 1.011 | 96.6 ps, 604.5 fF |
| slow_1p08V_125C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.091 | 1.094 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.074 | 1.077 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A capacitance | | 1.023 | | 2.862 fF against 2.798 fF |
| slow_1p08V_125C | TE_B capacitance | | 1.026 | | 5.295 fF against 5.162 fF |
| slow_1p08V_125C | Z capacitance | | 1.124 | | 5.829 fF against 5.186 fF |
| slow_1p08V_125C | leakage, mean of states | | 0.952 | | 875.0 pW against 919.2 pW |

## udpix_hitlatch_1 beside sg13g2_dlhrq_1

Area 14.515 um2 against 27.216 um2 of sg13g2_dlhrq_1, ratio 0.533.
Area 14.515 um2 against 30.845 um2 of sg13g2_dlhq_1, ratio 0.471.

sg13g2_dlhq_1 is the specification's area twin. Its pins do not fit the cell's benches, so only its area is set beside the cell.

sg13g2_dlhrq_1 runs on the same benches with GATE as HIT, D tied high.

| Corner | Figure | Middle point | At the middle | Greatest ratio | At |
|---|---|---|---:|---:|---|
| typ_1p20V_25C | HIT to Q rise delay | 329.4 ps, 64.8 fF | 0.800 | 0.934 | 2507.4 ps, 300.0 fF |
| typ_1p20V_25C | RESET_B clear, Q falls delay | 329.4 ps, 64.8 fF | 0.993 | 1.062 | 2507.4 ps, 64.8 fF |
| typ_1p20V_25C | RESET_B release, Q rises delay | 329.4 ps, 64.8 fF | 1.020 | 1.035 | 1263.0 ps, 23.4 fF |
| typ_1p20V_25C | HIT to Q rise transition | 329.4 ps, 64.8 fF | 1.000 | 2.908 | 2507.4 ps, 1.0 fF |
| typ_1p20V_25C | RESET_B clear, Q falls transition | 329.4 ps, 64.8 fF | 1.005 | 1.337 | 2507.4 ps, 23.4 fF |
| typ_1p20V_25C | RESET_B release, Q rises transition | 329.4 ps, 64.8 fF | 1.000 | 1.129 | 2507.4 ps, 1.0 fF |
| typ_1p20V_25C | HIT to Q rise energy | 329.4 ps, 64.8 fF | 0.513 | 0.555 | 2507.4 ps, 1.0 fF |
| typ_1p20V_25C | RESET_B clear, Q falls energy | 329.4 ps, 64.8 fF | 1.063 | 1.115 | 2507.4 ps, 1.0 fF |
| typ_1p20V_25C | RESET_B release, Q rises energy | 329.4 ps, 64.8 fF | 1.443 | 1.486 | 18.6 ps, 1.0 fF |
| typ_1p20V_25C | HIT capacitance | | 0.922 | | 2.746 fF against 2.977 fF |
| typ_1p20V_25C | RESET_B capacitance | | 1.050 | | 2.864 fF against 2.727 fF |
| typ_1p20V_25C | leakage, mean of states | | 0.484 | | 184.5 pW against 381.3 pW |
| slow_1p08V_125C | HIT to Q rise delay | 329.4 ps, 64.8 fF | 0.786 | 0.940 | 2507.4 ps, 300.0 fF |
| slow_1p08V_125C | RESET_B clear, Q falls delay | 329.4 ps, 64.8 fF | 0.992 | 1.026 | 2507.4 ps, 64.8 fF |
| slow_1p08V_125C | RESET_B release, Q rises delay | 329.4 ps, 64.8 fF | 1.006 | 1.012 | 1263.0 ps, 23.4 fF |
| slow_1p08V_125C | HIT to Q rise transition | 329.4 ps, 64.8 fF | 0.999 | 2.528 | 2507.4 ps, 1.0 fF |
| slow_1p08V_125C | RESET_B clear, Q falls transition | 329.4 ps, 64.8 fF | 0.998 | 1.198 | 2507.4 ps, 23.4 fF |
| slow_1p08V_125C | RESET_B release, Q rises transition | 329.4 ps, 64.8 fF | 0.999 | 1.120 | 2507.4 ps, 1.0 fF |
| slow_1p08V_125C | HIT to Q rise energy | 329.4 ps, 64.8 fF | 0.521 | 0.534 | 96.6 ps, 23.4 fF |
| slow_1p08V_125C | RESET_B clear, Q falls energy | 329.4 ps, 64.8 fF | 1.054 | 1.102 | 2507.4 ps, 23.4 fF |
| slow_1p08V_125C | RESET_B release, Q rises energy | 329.4 ps, 64.8 fF | 1.444 | 1.495 | 18.6 ps, 1.0 fF |
| slow_1p08V_125C | HIT capacitance | | 0.919 | | 2.642 fF against 2.874 fF |
| slow_1p08V_125C | RESET_B capacitance | | 1.057 | | 2.766 fF against 2.617 fF |
| slow_1p08V_125C | leakage, mean of states | | 0.439 | | 841.5 pW against 1916.2 pW |

| Corner | Constraint | Slews | Cell (ps) | Kit (ps) |
|---|---|---|---:|---:|
| typ_1p20V_25C | RESET_B recovery, rising against HIT falling | 18.6 ps both | 65.5 | -18.0 |
| typ_1p20V_25C | RESET_B recovery, rising against HIT falling | 2507.4 ps both | 1271.7 | -147.8 |
| typ_1p20V_25C | RESET_B removal, rising against HIT falling | 18.6 ps both | -40.0 | 34.1 |
| typ_1p20V_25C | RESET_B removal, rising against HIT falling | 2507.4 ps both | -596.4 | 174.8 |
| typ_1p20V_25C | HIT least high pulse | 18.6 ps | 69.2 | 77.8 |
| typ_1p20V_25C | HIT least high pulse | 1263.0 ps | 342.2 | 393.8 |
| typ_1p20V_25C | RESET_B least low pulse | 18.6 ps | 57.4 | 76.0 |
| typ_1p20V_25C | RESET_B least low pulse | 1263.0 ps | 332.4 | 365.8 |
| slow_1p08V_125C | RESET_B recovery, rising against HIT falling | 18.6 ps both | 100.2 | -28.0 |
| slow_1p08V_125C | RESET_B recovery, rising against HIT falling | 2507.4 ps both | 1335.9 | -191.2 |
| slow_1p08V_125C | RESET_B removal, rising against HIT falling | 18.6 ps both | -58.0 | 55.9 |
| slow_1p08V_125C | RESET_B removal, rising against HIT falling | 2507.4 ps both | -727.0 | 238.5 |
| slow_1p08V_125C | HIT least high pulse | 18.6 ps | 106.7 | 123.9 |
| slow_1p08V_125C | HIT least high pulse | 1263.0 ps | 529.1 | 575.8 |
| slow_1p08V_125C | RESET_B least low pulse | 18.6 ps | 84.0 | 116.0 |
| slow_1p08V_125C | RESET_B least low pulse | 1263.0 ps | 487.3 | 532.4 |

Delays over the limit:

- A to Z fall at typ_1p20V_25C, 2507.4 ps, 5.5 fF: 1.118
- A to Z rise at typ_1p20V_25C, 18.6 ps, 5.5 fF: 1.100
- TE_B enable, Z rises at typ_1p20V_25C, 1263.0 ps, 5.5 fF: 1.122
- A to Z fall at slow_1p08V_125C, 18.6 ps, 5.5 fF: 1.120
- A to Z rise at slow_1p08V_125C, 18.6 ps, 5.5 fF: 1.108
- TE_B enable, Z rises at slow_1p08V_125C, 2507.4 ps, 5.5 fF: 1.124

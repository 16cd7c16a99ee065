# Library cells beside the kit's

Each cell and its nearest kit cell are characterised by `python3 -m char --compare build/char/kit_comparison.md` on the netlists that `signoff extract signoff/udpixel.toml` writes, on the same benches, at every corner. A ratio is the cell's figure over the kit cell's at the same grid point, so a ratio above 1 is slower, larger or hungrier. The architecture asks for at most 1.10 in every delay.

## udpix_ebufn_2 beside sg13g2_ebufn_2

Area 16.330 um2 against 18.144 um2, ratio 0.900.

| Corner | Figure | Middle point | At the middle | Greatest ratio | At |
|---|---|---|---:|---:|---|
| typ_1p20V_25C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.024 | 1.086 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.015 | 1.056 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z delay | 329.4 ps | 1.043 | 1.070 | 96.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z delay | 329.4 ps | 1.008 | 1.027 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.007 | 1.032 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.004 | 1.081 | 1263.0 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.004 | 1.086 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.003 | 1.073 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z transition | 329.4 ps | 1.002 | 1.059 | 18.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z transition | 329.4 ps | 1.001 | 1.033 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.004 | 1.076 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.003 | 1.035 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.010 | 1.018 | 96.6 ps, 134.1 fF |
| typ_1p20V_25C | A to Z rise energy | 329.4 ps, 134.1 fF | 0.962 | 0.973 | 96.6 ps, 134.1 fF |
| typ_1p20V_25C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.045 | 1.047 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.028 | 1.029 | 18.6 ps, 364.5 fF |
| typ_1p20V_25C | A capacitance | | 0.909 | | 2.637 fF against 2.902 fF |
| typ_1p20V_25C | TE_B capacitance | | 0.985 | | 5.310 fF against 5.388 fF |
| typ_1p20V_25C | Z capacitance | | 1.073 | | 5.533 fF against 5.157 fF |
| typ_1p20V_25C | leakage, mean of states | | 0.963 | | 208.7 pW against 216.6 pW |
| slow_1p08V_125C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.019 | 1.074 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.013 | 1.062 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z delay | 329.4 ps | 1.072 | 1.100 | 96.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z delay | 329.4 ps | 1.007 | 1.025 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.007 | 1.033 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.004 | 1.082 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.004 | 1.081 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.003 | 1.068 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z transition | 329.4 ps | 1.004 | 1.059 | 18.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z transition | 329.4 ps | 1.001 | 1.025 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.004 | 1.074 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.003 | 1.035 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.018 | 1.021 | 96.6 ps, 364.5 fF |
| slow_1p08V_125C | A to Z rise energy | 329.4 ps, 134.1 fF | 0.966 | 0.973 | 96.6 ps, 604.5 fF |
| slow_1p08V_125C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.048 | 1.048 | 96.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.029 | 1.029 | 18.6 ps, 604.5 fF |
| slow_1p08V_125C | A capacitance | | 0.910 | | 2.547 fF against 2.798 fF |
| slow_1p08V_125C | TE_B capacitance | | 0.985 | | 5.082 fF against 5.162 fF |
| slow_1p08V_125C | Z capacitance | | 1.073 | | 5.563 fF against 5.186 fF |
| slow_1p08V_125C | leakage, mean of states | | 0.952 | | 875.0 pW against 919.2 pW |

No delay is over 1.10 times the kit's.

# Library cells beside the kit's

Each cell and its nearest kit cell are characterised by `python3 -m char --compare build/char/kit_comparison.md` on the netlists that `signoff extract signoff/udpixel.toml` writes, on the same benches, at every corner. A ratio is the cell's figure over the kit cell's at the same grid point, so a ratio above 1 is slower, larger or hungrier. The architecture asks for at most 1.10 in every delay.

## udpix_ebufn_2 beside sg13g2_ebufn_2

Area 16.330 um2 against 18.144 um2, ratio 0.900.

| Corner | Figure | Middle point | At the middle | Greatest ratio | At |
|---|---|---|---:|---:|---|
| typ_1p20V_25C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.032 | 1.108 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.022 | 1.094 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z delay | 329.4 ps | 1.016 | 1.026 | 96.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z delay | 329.4 ps | 1.014 | 1.037 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.010 | 1.050 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.005 | 1.121 | 1263.0 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.007 | 1.109 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.006 | 1.094 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z transition | 329.4 ps | 1.001 | 1.030 | 18.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z transition | 329.4 ps | 1.001 | 1.056 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.007 | 1.121 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.006 | 1.086 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.050 | 1.065 | 96.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise energy | 329.4 ps, 134.1 fF | 1.015 | 1.031 | 18.6 ps, 604.5 fF |
| typ_1p20V_25C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.059 | 1.063 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.061 | 1.064 | 18.6 ps, 134.1 fF |
| typ_1p20V_25C | A capacitance | | 0.992 | | 2.879 fF against 2.902 fF |
| typ_1p20V_25C | TE_B capacitance | | 1.009 | | 5.436 fF against 5.388 fF |
| typ_1p20V_25C | Z capacitance | | 1.119 | | 5.772 fF against 5.157 fF |
| typ_1p20V_25C | leakage, mean of states | | 0.963 | | 208.7 pW against 216.6 pW |
| slow_1p08V_125C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.026 | 1.111 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.020 | 1.101 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z delay | 329.4 ps | 1.025 | 1.034 | 96.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z delay | 329.4 ps | 1.016 | 1.038 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.010 | 1.052 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.006 | 1.123 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.007 | 1.107 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.006 | 1.096 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z transition | 329.4 ps | 1.001 | 1.026 | 18.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z transition | 329.4 ps | 0.999 | 1.054 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.007 | 1.118 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.006 | 1.087 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.061 | 1.070 | 96.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise energy | 329.4 ps, 134.1 fF | 1.023 | 1.032 | 96.6 ps, 604.5 fF |
| slow_1p08V_125C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.063 | 1.065 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.065 | 1.066 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A capacitance | | 0.996 | | 2.787 fF against 2.798 fF |
| slow_1p08V_125C | TE_B capacitance | | 1.009 | | 5.210 fF against 5.162 fF |
| slow_1p08V_125C | Z capacitance | | 1.120 | | 5.807 fF against 5.186 fF |
| slow_1p08V_125C | leakage, mean of states | | 0.952 | | 875.0 pW against 919.2 pW |

Delays over the limit:

- A to Z fall at typ_1p20V_25C, 2507.4 ps, 5.5 fF: 1.108
- TE_B enable, Z rises at typ_1p20V_25C, 1263.0 ps, 5.5 fF: 1.121
- A to Z fall at slow_1p08V_125C, 18.6 ps, 5.5 fF: 1.111
- A to Z rise at slow_1p08V_125C, 18.6 ps, 5.5 fF: 1.101
- TE_B enable, Z rises at slow_1p08V_125C, 2507.4 ps, 5.5 fF: 1.123

# Library cells beside the kit's

Each cell and its nearest kit cell are characterised by `python3 -m char --compare build/char/kit_comparison.md` on the netlists that `signoff extract signoff/udpixel.toml` writes, on the same benches, at every corner. A ratio is the cell's figure over the kit cell's at the same grid point, so a ratio above 1 is slower, larger or hungrier. The architecture asks for at most 1.10 in every delay.

## udpix_ebufn_2 beside sg13g2_ebufn_2

Area 16.330 um2 against 18.144 um2, ratio 0.900.

| Corner | Figure | Middle point | At the middle | Greatest ratio | At |
|---|---|---|---:|---:|---|
| typ_1p20V_25C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.032 | 1.109 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.022 | 1.091 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z delay | 329.4 ps | 1.020 | 1.032 | 96.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z delay | 329.4 ps | 1.018 | 1.040 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.012 | 1.055 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.005 | 1.113 | 1263.0 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.007 | 1.110 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.005 | 1.094 | 2507.4 ps, 5.5 fF |
| typ_1p20V_25C | TE_B disable, 1 to Z transition | 329.4 ps | 1.001 | 1.043 | 18.6 ps |
| typ_1p20V_25C | TE_B disable, 0 to Z transition | 329.4 ps | 1.004 | 1.059 | 18.6 ps |
| typ_1p20V_25C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.007 | 1.122 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.005 | 1.074 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.067 | 1.083 | 96.6 ps, 5.5 fF |
| typ_1p20V_25C | A to Z rise energy | 329.4 ps, 134.1 fF | 0.990 | 1.006 | 18.6 ps, 604.5 fF |
| typ_1p20V_25C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.062 | 1.066 | 18.6 ps, 5.5 fF |
| typ_1p20V_25C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.044 | 1.047 | 18.6 ps, 134.1 fF |
| typ_1p20V_25C | A capacitance | | 1.020 | | 2.959 fF against 2.902 fF |
| typ_1p20V_25C | TE_B capacitance | | 1.020 | | 5.497 fF against 5.388 fF |
| typ_1p20V_25C | Z capacitance | | 1.117 | | 5.760 fF against 5.157 fF |
| typ_1p20V_25C | leakage, mean of states | | 0.963 | | 208.7 pW against 216.6 pW |
| slow_1p08V_125C | A to Z fall delay | 329.4 ps, 134.1 fF | 1.026 | 1.110 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise delay | 329.4 ps, 134.1 fF | 1.020 | 1.098 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z delay | 329.4 ps | 1.031 | 1.045 | 96.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z delay | 329.4 ps | 1.019 | 1.042 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls delay | 329.4 ps, 134.1 fF | 1.011 | 1.058 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises delay | 329.4 ps, 134.1 fF | 1.005 | 1.115 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall transition | 329.4 ps, 134.1 fF | 1.007 | 1.109 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise transition | 329.4 ps, 134.1 fF | 1.005 | 1.090 | 2507.4 ps, 5.5 fF |
| slow_1p08V_125C | TE_B disable, 1 to Z transition | 329.4 ps | 1.002 | 1.035 | 18.6 ps |
| slow_1p08V_125C | TE_B disable, 0 to Z transition | 329.4 ps | 1.003 | 1.056 | 18.6 ps |
| slow_1p08V_125C | TE_B enable, Z falls transition | 329.4 ps, 134.1 fF | 1.007 | 1.119 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises transition | 329.4 ps, 134.1 fF | 1.005 | 1.075 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z fall energy | 329.4 ps, 134.1 fF | 1.079 | 1.088 | 96.6 ps, 5.5 fF |
| slow_1p08V_125C | A to Z rise energy | 329.4 ps, 134.1 fF | 0.996 | 1.005 | 96.6 ps, 604.5 fF |
| slow_1p08V_125C | TE_B enable, Z falls energy | 329.4 ps, 134.1 fF | 1.066 | 1.068 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | TE_B enable, Z rises energy | 329.4 ps, 134.1 fF | 1.047 | 1.049 | 18.6 ps, 5.5 fF |
| slow_1p08V_125C | A capacitance | | 1.025 | | 2.866 fF against 2.798 fF |
| slow_1p08V_125C | TE_B capacitance | | 1.021 | | 5.270 fF against 5.162 fF |
| slow_1p08V_125C | Z capacitance | | 1.117 | | 5.793 fF against 5.186 fF |
| slow_1p08V_125C | leakage, mean of states | | 0.952 | | 875.0 pW against 919.2 pW |

Delays over the limit:

- A to Z fall at typ_1p20V_25C, 2507.4 ps, 5.5 fF: 1.109
- TE_B enable, Z rises at typ_1p20V_25C, 1263.0 ps, 5.5 fF: 1.113
- A to Z fall at slow_1p08V_125C, 18.6 ps, 5.5 fF: 1.110
- TE_B enable, Z rises at slow_1p08V_125C, 2507.4 ps, 5.5 fF: 1.115

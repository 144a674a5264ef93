# f0 against supply at a fixed code

Written by benches/supply_table.py from the runs in build/sim/supply (`make supply`, which runs `signoff sim benches/supply.toml supply` at each corner of both ranges with `--at vdd=...`), on the circuit of commit 51416b5. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.

Each run trims at 1.80 V and the corner's own temperature with the production procedure (the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10), holds that code, and measures f0 (phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors and capacitors are those of the locked corners, whatever their own supply.

## 4 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4.2114 | -0.22 | -0.11 | +0.00 | +0.11 | +0.21 | 0.42 |
| ss_cold | 14 | 4.1435 | -0.30 | -0.14 | +0.00 | +0.14 | +0.27 | 0.57 |
| ff_hot | 3 | 4.0886 | -0.17 | -0.09 | +0.00 | +0.09 | +0.18 | 0.35 |
| ss_hot | 14 | 4.1241 | -0.17 | -0.09 | +0.00 | +0.09 | +0.18 | 0.35 |
| ff_cold | 4 | 4.1987 | -0.28 | -0.14 | +0.00 | +0.13 | +0.26 | 0.53 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 10 | 4.063 | 4.070 | 4.077 | 4.082 | 4.088 |
| ss_cold | 14 | 4.007 | 4.016 | 4.023 | 4.029 | 4.035 |
| ff_hot | 3 | 3.933 | 3.940 | 3.946 | 3.952 | 3.957 |
| ss_hot | 14 | 3.980 | 3.987 | 3.993 | 3.999 | 4.004 |
| ff_cold | 4 | 4.048 | 4.055 | 4.062 | 4.068 | 4.074 |

The widest span is 0.57% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 3.8 to 4.2 MHz at the held code.

## 1 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 1.0233 | -0.31 | -0.15 | +0.00 | +0.15 | +0.30 | 0.61 |
| ss_cold | 13 | 1.0143 | -0.38 | -0.18 | +0.00 | +0.18 | +0.35 | 0.73 |
| ff_hot | 4 | 1.0315 | -0.27 | -0.14 | +0.00 | +0.14 | +0.27 | 0.54 |
| ss_hot | 13 | 1.0142 | -0.27 | -0.13 | +0.00 | +0.13 | +0.26 | 0.53 |
| ff_cold | 4 | 1.0299 | -0.39 | -0.19 | +0.00 | +0.18 | +0.36 | 0.75 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 9 | 0.984 | 0.986 | 0.988 | 0.990 | 0.992 |
| ss_cold | 13 | 0.977 | 0.980 | 0.982 | 0.984 | 0.986 |
| ff_hot | 4 | 0.990 | 0.992 | 0.994 | 0.995 | 0.997 |
| ss_hot | 13 | 0.976 | 0.978 | 0.980 | 0.982 | 0.983 |
| ff_cold | 4 | 0.989 | 0.992 | 0.994 | 0.996 | 0.998 |

The widest span is 0.75% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 0.95 to 1.05 MHz at the held code.

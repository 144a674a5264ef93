# f0 against supply at a fixed code

Written by benches/supply_table.py from the runs in build/sim/supply (`make supply`, which runs `signoff sim benches/supply.toml supply` at each corner of both ranges with `--at vdd=...`), on the circuit of commit 57cdca5. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.

Each run trims at 1.80 V and the corner's own temperature with the production procedure (the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10), holds that code, and measures f0 (phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors and capacitors are those of the locked corners, whatever their own supply.

## 4 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4.2098 | -0.23 | -0.11 | +0.00 | +0.11 | +0.22 | 0.45 |
| ss_cold | 14 | 4.1415 | -0.32 | -0.15 | +0.00 | +0.14 | +0.28 | 0.60 |
| ff_hot | 3 | 4.0872 | -0.18 | -0.09 | +0.00 | +0.09 | +0.19 | 0.37 |
| ss_hot | 14 | 4.1228 | -0.19 | -0.09 | +0.00 | +0.10 | +0.19 | 0.38 |
| ff_cold | 4 | 4.1967 | -0.28 | -0.14 | +0.00 | +0.13 | +0.27 | 0.55 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 10 | 4.061 | 4.069 | 4.075 | 4.081 | 4.087 |
| ss_cold | 14 | 4.005 | 4.013 | 4.021 | 4.028 | 4.034 |
| ff_hot | 3 | 3.932 | 3.938 | 3.945 | 3.950 | 3.956 |
| ss_hot | 14 | 3.978 | 3.986 | 3.992 | 3.998 | 4.003 |
| ff_cold | 4 | 4.045 | 4.053 | 4.060 | 4.066 | 4.072 |

The widest span is 0.60% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 3.8 to 4.2 MHz at the held code.

## 1 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 1.0239 | -0.38 | -0.19 | +0.00 | +0.19 | +0.39 | 0.77 |
| ss_cold | 13 | 1.0142 | -0.41 | -0.21 | +0.00 | +0.21 | +0.43 | 0.84 |
| ff_hot | 4 | 1.0326 | -0.34 | -0.17 | +0.00 | +0.18 | +0.35 | 0.70 |
| ss_hot | 13 | 1.0155 | -0.36 | -0.18 | +0.00 | +0.19 | +0.38 | 0.74 |
| ff_cold | 4 | 1.0300 | -0.43 | -0.21 | +0.00 | +0.21 | +0.43 | 0.86 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 9 | 0.984 | 0.987 | 0.989 | 0.991 | 0.992 |
| ss_cold | 13 | 0.977 | 0.979 | 0.982 | 0.984 | 0.986 |
| ff_hot | 4 | 0.990 | 0.992 | 0.994 | 0.996 | 0.997 |
| ss_hot | 13 | 0.977 | 0.979 | 0.981 | 0.982 | 0.984 |
| ff_cold | 4 | 0.989 | 0.991 | 0.994 | 0.996 | 0.998 |

The widest span is 0.86% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 0.95 to 1.05 MHz at the held code.

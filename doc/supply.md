# f0 against supply at a fixed code

Written by benches/supply_table.py from the runs in build/sim/supply (`make supply`, which runs `signoff sim benches/supply.toml supply` at each corner of both ranges with `--at vdd=...`), on the circuit of commit c533adf. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.

Each run trims at 1.80 V and the corner's own temperature with the production procedure (the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10), holds that code, and measures f0 (phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors and capacitors are those of the locked corners, whatever their own supply.

## 4 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 10 | 4.2081 | -0.22 | -0.11 | +0.00 | +0.11 | +0.21 | 0.42 |
| ss_cold | 14 | 4.1405 | -0.30 | -0.14 | +0.00 | +0.14 | +0.27 | 0.57 |
| ff_hot | 3 | 4.0849 | -0.17 | -0.09 | +0.00 | +0.09 | +0.18 | 0.35 |
| ss_hot | 14 | 4.1211 | -0.17 | -0.09 | +0.00 | +0.09 | +0.18 | 0.35 |
| ff_cold | 4 | 4.1950 | -0.28 | -0.13 | +0.00 | +0.13 | +0.26 | 0.53 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 10 | 4.060 | 4.067 | 4.074 | 4.079 | 4.085 |
| ss_cold | 14 | 4.005 | 4.013 | 4.020 | 4.026 | 4.032 |
| ff_hot | 3 | 3.930 | 3.937 | 3.943 | 3.948 | 3.953 |
| ss_hot | 14 | 3.977 | 3.984 | 3.990 | 3.996 | 4.001 |
| ff_cold | 4 | 4.044 | 4.052 | 4.058 | 4.065 | 4.071 |

The widest span is 0.57% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 3.8 to 4.2 MHz at the held code.

## 1 MHz range

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 1.0225 | -0.31 | -0.15 | +0.00 | +0.15 | +0.30 | 0.61 |
| ss_cold | 13 | 1.0135 | -0.38 | -0.18 | +0.00 | +0.18 | +0.35 | 0.73 |
| ff_hot | 4 | 1.0306 | -0.27 | -0.14 | +0.00 | +0.13 | +0.27 | 0.54 |
| ss_hot | 13 | 1.0135 | -0.27 | -0.13 | +0.00 | +0.13 | +0.26 | 0.53 |
| ff_cold | 4 | 1.0290 | -0.39 | -0.19 | +0.00 | +0.18 | +0.36 | 0.75 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 9 | 0.984 | 0.986 | 0.988 | 0.989 | 0.991 |
| ss_cold | 13 | 0.977 | 0.979 | 0.981 | 0.983 | 0.985 |
| ff_hot | 4 | 0.989 | 0.991 | 0.993 | 0.995 | 0.996 |
| ss_hot | 13 | 0.976 | 0.978 | 0.979 | 0.981 | 0.982 |
| ff_cold | 4 | 0.988 | 0.991 | 0.993 | 0.995 | 0.997 |

The widest span is 0.75% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 0.95 to 1.05 MHz at the held code.

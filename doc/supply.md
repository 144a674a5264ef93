# f0 against supply at a fixed code

Written by benches/supply_table.py from the runs in build/sim/supply (`make supply`, which runs `signoff sim benches/supply.toml supply` at each corner with `--at vdd=...`), on the circuit of commit 9890a59. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.

Each run trims at 1.80 V with the production procedure (the code whose gain at 4 MHz lies nearest 3 dB below its gain at 400 kHz), holds that code, and measures f0 (phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors and capacitors are those of the locked corners, whatever their own supply.

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 4.1021 | -1.56 | -0.72 | +0.00 | +0.67 | +1.32 | 2.88 |
| ss_cold | 14 | 4.1244 | -2.14 | -0.93 | +0.00 | +0.84 | +1.64 | 3.79 |
| ff_hot | 2 | 4.0907 | -1.28 | -0.61 | +0.00 | +0.58 | +1.14 | 2.42 |
| ss_hot | 13 | 4.0120 | -1.39 | -0.63 | +0.00 | +0.58 | +1.12 | 2.51 |
| ff_cold | 3 | 4.0741 | -1.94 | -0.91 | +0.00 | +0.86 | +1.68 | 3.62 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 9 | 3.931 | 3.969 | 3.999 | 4.027 | 4.053 |
| ss_cold | 14 | 3.932 | 3.985 | 4.022 | 4.057 | 4.090 |
| ff_hot | 2 | 3.926 | 3.957 | 3.985 | 4.008 | 4.031 |
| ss_hot | 13 | 3.846 | 3.879 | 3.907 | 3.932 | 3.956 |
| ff_cold | 3 | 3.888 | 3.932 | 3.972 | 4.006 | 4.039 |

The widest span is 3.79% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 3.8 to 4.2 MHz at the held code.

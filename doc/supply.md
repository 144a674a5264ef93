# f0 against supply at a fixed code

Written by benches/supply_table.py from the runs in build/sim/supply (`make supply`, which runs `signoff sim benches/supply.toml supply` at each corner with `--at vdd=...`), on the circuit of commit f2aebff. Every run simulates Magic's extraction of the drawn core (C only) with the bias, the negative-conductance cells and the comparator on the schematic, into the ADC load, with no mismatch.

Each run trims at 1.80 V with the production procedure (the code whose gain at 4 MHz lies nearest 3 dB below its gain at 400 kHz), holds that code, and measures f0 (phase of -90 degrees) and f3db at the run's own supply. The shift is against f0 at the trim supply. The span is the largest less the smallest shift over the supplies run. The corner's process, temperature, resistors and capacitors are those of the locked corners, whatever their own supply.

f0 at each supply against f0 at the trim supply, same code (%):

| Corner | Code | f0 at the trim supply (MHz) | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V | Span |
|---|---|---|---|---|---|---|---|---|
| tt | 9 | 4.0933 | -1.48 | -0.69 | +0.00 | +0.64 | +1.25 | 2.73 |
| ss_cold | 14 | 4.1995 | -2.06 | -0.89 | +0.00 | +0.81 | +1.57 | 3.63 |
| ff_hot | 3 | 4.1593 | -1.20 | -0.57 | +0.00 | +0.54 | +1.07 | 2.27 |
| ss_hot | 14 | 4.1551 | -1.34 | -0.59 | +0.00 | +0.54 | +1.05 | 2.39 |
| ff_cold | 3 | 4.1532 | -1.86 | -0.87 | +0.00 | +0.82 | +1.60 | 3.46 |

f3db at each supply, same code (MHz):

| Corner | Code | 1.62 V | 1.71 V | 1.80 V | 1.89 V | 1.98 V |
|---|---|---|---|---|---|---|
| tt | 9 | 3.899 | 3.934 | 3.964 | 3.991 | 4.016 |
| ss_cold | 14 | 3.991 | 4.039 | 4.076 | 4.110 | 4.143 |
| ff_hot | 3 | 3.961 | 3.990 | 4.015 | 4.038 | 4.060 |
| ss_hot | 14 | 3.962 | 3.996 | 4.022 | 4.045 | 4.067 |
| ff_cold | 3 | 3.940 | 3.984 | 4.019 | 4.052 | 4.084 |

The widest span is 3.63% of f0 over 1.62 to 1.98 V. 0 of the 25 runs put f3db outside 3.8 to 4.2 MHz at the held code.

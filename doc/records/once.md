# Single trim at test over mismatch

Written by benches/once_table.py from `make once-record` (commit c533adf). Each fixed-seed sample at ss_cold and ff_hot picks its code by the production procedure at 27 C and 1.80 V, the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10, and is then read at that code at the four ends of 1.62 to 1.98 V and -40 to 85 C with the same mismatch draw. Every run simulates Magic's extraction of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the schematic.

## 4 MHz range

Row f3db_once_mismatch holds f3db between 3.8 and 4.2 MHz.

| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | -40 | 30 of 30 | 3.8552 | 4.1025 |
| ss_cold | 1.62 | 85 | 30 of 30 | 3.8403 | 4.0459 |
| ss_cold | 1.98 | -40 | 30 of 30 | 3.8826 | 4.1339 |
| ss_cold | 1.98 | 85 | 30 of 30 | 3.8640 | 4.0709 |
| ff_hot | 1.62 | -40 | 30 of 30 | 3.8737 | 4.0333 |
| ff_hot | 1.62 | 85 | 30 of 30 | 3.9119 | 4.0298 |
| ff_hot | 1.98 | -40 | 30 of 30 | 3.8995 | 4.0595 |
| ff_hot | 1.98 | 85 | 30 of 30 | 3.9343 | 4.0524 |

| Corner | Codes picked (samples) |
|---|---|
| ss_cold | 13 (5), 14 (25) |
| ff_hot | 2 (2), 3 (19), 4 (9) |

### Failures and missing values

None.

## 1 MHz range

Row f3db_once_mismatch_1m holds f3db between 0.95 and 1.05 MHz.

| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | -40 | 30 of 30 | 0.9542 | 1.0198 |
| ss_cold | 1.62 | 85 | 30 of 30 | 0.9597 | 1.0152 |
| ss_cold | 1.98 | -40 | 30 of 30 | 0.9621 | 1.0280 |
| ss_cold | 1.98 | 85 | 30 of 30 | 0.9658 | 1.0219 |
| ff_hot | 1.62 | -40 | 30 of 30 | 0.9632 | 1.0029 |
| ff_hot | 1.62 | 85 | 30 of 30 | 0.9657 | 1.0064 |
| ff_hot | 1.98 | -40 | 30 of 30 | 0.9717 | 1.0108 |
| ff_hot | 1.98 | 85 | 30 of 30 | 0.9722 | 1.0130 |

| Corner | Codes picked (samples) |
|---|---|
| ss_cold | 12 (2), 13 (21), 14 (7) |
| ff_hot | 2 (1), 3 (11), 4 (11), 5 (7) |

### Failures and missing values

None.

In all, 0 of the values missed their limit and 0 of the sample runs gave no value.

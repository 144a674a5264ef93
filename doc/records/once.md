# Single trim at test over mismatch

Written by benches/once_table.py from `make once-record` (commit 51416b5). Each fixed-seed sample at ss_cold and ff_hot picks its code by the production procedure at 27 C and 1.80 V, the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10, and is then read at that code at the four ends of 1.62 to 1.98 V and -40 to 85 C with the same mismatch draw. Every run simulates Magic's extraction of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the schematic.

## 4 MHz range

Row f3db_once_mismatch holds f3db between 3.8 and 4.2 MHz.

| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | -40 | 30 of 30 | 3.8579 | 4.1054 |
| ss_cold | 1.62 | 85 | 30 of 30 | 3.8430 | 4.0487 |
| ss_cold | 1.98 | -40 | 30 of 30 | 3.8853 | 4.1368 |
| ss_cold | 1.98 | 85 | 30 of 30 | 3.8668 | 4.0737 |
| ff_hot | 1.62 | -40 | 30 of 30 | 3.8771 | 4.0367 |
| ff_hot | 1.62 | 85 | 30 of 30 | 3.9155 | 4.0333 |
| ff_hot | 1.98 | -40 | 30 of 30 | 3.9029 | 4.0629 |
| ff_hot | 1.98 | 85 | 30 of 30 | 3.9379 | 4.0559 |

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
| ss_cold | 1.62 | -40 | 30 of 30 | 0.9549 | 1.0206 |
| ss_cold | 1.62 | 85 | 30 of 30 | 0.9604 | 1.0159 |
| ss_cold | 1.98 | -40 | 30 of 30 | 0.9627 | 1.0288 |
| ss_cold | 1.98 | 85 | 30 of 30 | 0.9665 | 1.0226 |
| ff_hot | 1.62 | -40 | 30 of 30 | 0.9605 | 1.0037 |
| ff_hot | 1.62 | 85 | 30 of 30 | 0.9666 | 1.0061 |
| ff_hot | 1.98 | -40 | 30 of 30 | 0.9686 | 1.0116 |
| ff_hot | 1.98 | 85 | 30 of 30 | 0.9730 | 1.0127 |

| Corner | Codes picked (samples) |
|---|---|
| ss_cold | 12 (2), 13 (21), 14 (7) |
| ff_hot | 2 (1), 3 (11), 4 (12), 5 (6) |

### Failures and missing values

None.

In all, 0 of the values missed their limit and 0 of the sample runs gave no value.

# Single trim at test over mismatch

Written by benches/once_table.py from `make once-record` (commit b491df5). Each fixed-seed sample at ss_cold and ff_hot picks its code by the production procedure at 27 C and 1.80 V, the code whose gain at f_c lies nearest 3 dB below its gain at f_c/10, and is then read at that code at the four ends of 1.62 to 1.98 V and -40 to 85 C with the same mismatch draw. Every run simulates Magic's extraction of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the schematic.

## 4 MHz range

Row f3db_once_mismatch holds f3db between 3.8 and 4.2 MHz.

| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | -40 | 30 of 30 | 3.8941 | 4.0991 |
| ss_cold | 1.62 | 85 | 30 of 30 | 3.8491 | 4.0438 |
| ss_cold | 1.98 | -40 | 30 of 30 | 3.9236 | 4.1299 |
| ss_cold | 1.98 | 85 | 30 of 30 | 3.8736 | 4.0698 |
| ff_hot | 1.62 | -40 | 30 of 30 | 3.8773 | 4.0059 |
| ff_hot | 1.62 | 85 | 30 of 30 | 3.9083 | 4.0418 |
| ff_hot | 1.98 | -40 | 30 of 30 | 3.9048 | 4.0316 |
| ff_hot | 1.98 | 85 | 30 of 30 | 3.9316 | 4.0646 |

| Corner | Codes picked (samples) |
|---|---|
| ss_cold | 13 (3), 14 (27) |
| ff_hot | 2 (3), 3 (20), 4 (7) |

### Failures and missing values

None.

## 1 MHz range

Row f3db_once_mismatch_1m holds f3db between 0.95 and 1.05 MHz.

| Corner | Supply (V) | Temperature (C) | Samples with a value | Least f3db (MHz) | Greatest f3db (MHz) |
|---|---|---|---|---|---|
| ss_cold | 1.62 | -40 | 30 of 30 | 0.9603 | 1.0144 |
| ss_cold | 1.62 | 85 | 30 of 30 | 0.9568 | 1.0074 |
| ss_cold | 1.98 | -40 | 30 of 30 | 0.9689 | 1.0229 |
| ss_cold | 1.98 | 85 | 30 of 30 | 0.9638 | 1.0147 |
| ff_hot | 1.62 | -40 | 30 of 30 | 0.9682 | 1.0056 |
| ff_hot | 1.62 | 85 | 30 of 30 | 0.9659 | 1.0023 |
| ff_hot | 1.98 | -40 | 30 of 30 | 0.9773 | 1.0142 |
| ff_hot | 1.98 | 85 | 30 of 30 | 0.9731 | 1.0092 |

| Corner | Codes picked (samples) |
|---|---|
| ss_cold | 12 (3), 13 (24), 14 (3) |
| ff_hot | 2 (1), 3 (13), 4 (13), 5 (3) |

### Failures and missing values

None.

In all, 0 of the values missed their limit and 0 of the sample runs gave no value.

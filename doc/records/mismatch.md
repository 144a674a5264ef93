# Mismatch sweeps at typical

Written by benches/mismatch_table.py from `make mismatch` (commit 6c1bd64). Each row runs 30 fixed-seed samples at tt in the 4 MHz range on Magic's extraction of the drawn core (C only), with the bias, the negative-conductance cells and the comparator on the schematic.

| Row | Limit | Unit | Samples with a value | Least | Greatest | Missed |
|---|---|---|---|---|---|---|
| dc_gain_mismatch_tt | at least -1, at most 0.3 | dB | 30 of 30 | -0.4947 | -0.147 | 0 |
| testmode_freq_mismatch | at least -10, at most 10 | % | 30 of 30 | -1.928 | 0.17 | 0 |

0 samples missed their row or gave no value.
